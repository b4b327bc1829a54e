import importlib.util
from pathlib import Path

import pytest

XSCHEM = Path(__file__).resolve().parents[1] / "xschem"


def load_script():
    spec = importlib.util.spec_from_file_location("draw_interp_amp", XSCHEM / "draw_interp_amp.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_schematic_is_what_the_script_writes(tmp_path):
    load_script().draw().write(tmp_path / "interp_amp.sch")
    assert (tmp_path / "interp_amp.sch").read_text() == (XSCHEM / "interp_amp.sch").read_text()


def test_wire_ending_on_another_net_is_refused():
    script = load_script()
    sheet = script.Sheet()
    sheet.wire("OUTP", (0, 0), (100, 0))
    sheet.wire("OUTN", (50, 0), (50, 60))
    with pytest.raises(ValueError, match=r"\['OUTN'\] ends on OUTP at \(50, 0\)"):
        sheet.split()


def test_label_on_another_net_is_refused():
    script = load_script()
    sheet = script.Sheet()
    sheet.wire("REFP", (0, -100), (0, 100))
    sheet.wire("SA2", (-50, 0), (50, 0))
    sheet.label("SA2", 0, 0, on_wire=True)
    with pytest.raises(ValueError, match=r"label SA2 at \(0, 0\) touches REFP"):
        sheet.check_labels()


def test_junctions_become_end_points():
    script = load_script()
    sheet = script.Sheet()
    sheet.wire("TB", (-100, 0), (100, 0))
    sheet.wire("TB", (0, 0), (0, 50))
    assert sorted(sheet.split()) == [((-100, 0), (0, 0), "TB"), ((0, 0), (0, 50), "TB"), ((0, 0), (100, 0), "TB")]
