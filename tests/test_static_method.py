import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies"))

import static_method  # noqa: E402

CASES = Path(__file__).parent / "cases" / "static_method"

DECK = """* run at tt
.include models.spice
.include cells.spice
xdut a b cell
.control
dc v1 0 1 0.1
.endc
.param vdd=1.5
.end
"""

ACCOUNTING = """Netlist loading time = 0.3
Subckt and Param expansion time = 2.6
Total iterations = 1119
Transient timepoints = 177
Total analysis time (seconds) = 5.5
Note: Starting dynamic gmin stepping
"""


def test_deck_keeps_the_header_and_the_trailing_parameters():
    head, tail = static_method.split_run_deck(DECK, "tt")
    deck = static_method.deck_text(head, tail, "ramp_lsb8")
    assert deck.startswith("* run at tt\n.include models.spice\n.include cells.spice\n")
    assert deck.rstrip().endswith(".param vdd=1.5\n.end")
    assert "dc v1" not in deck
    assert "Vd vd 0 pwl(0 0 50u -0.45 1.05m 0.45)" in deck
    # 1 ms for 0.9 V, so 6.25 mV a step is 6.944 us
    assert "tran 6.944e-07 1.05m 50u 6.944e-06" in deck
    assert deck.count(" comparator\n") == 15


def test_deck_without_a_control_block_fails():
    with pytest.raises(static_method.StudyError, match=r"tt: not a signoff bench deck"):
        static_method.split_run_deck("* run\n.include cells.spice\n.end\n", "tt")


def test_window_sweeps_straddle_each_threshold():
    control = static_method.window_control([-0.35] + [0.0] * 14)
    assert control.splitlines()[0] == "dc vd -0.3505000 -0.3495000 0.00025"
    assert "meas dc window_c15 when latch=0 cross=1" in control


def test_accounting_sums_loading_and_expansion():
    figures = static_method.accounting(ACCOUNTING, "run")
    assert figures["setup_s"] == pytest.approx(2.9)
    assert figures["iterations"] == 1119
    assert figures["gmin"] == 1


def test_accounting_without_an_analysis_time_fails():
    text = ACCOUNTING.replace("Total analysis time (seconds) = 5.5\n", "")
    with pytest.raises(static_method.StudyError, match=r"0 accounting lines match"):
        static_method.accounting(text, "run")


def test_window_thresholds_read_every_comparator(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "windows.txt").read_text())
    found = static_method.window_thresholds(tmp_path)
    assert found[0] == pytest.approx(-0.34999)
    assert found[14] == pytest.approx(0.35001)


def test_a_missing_window_value_fails(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "windows_short.txt").read_text())
    with pytest.raises(static_method.StudyError, match=r"0 values of window_c15, one expected"):
        static_method.window_thresholds(tmp_path)
