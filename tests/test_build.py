import json
from pathlib import Path

import pytest

from citadel_flash import build, netlist
from citadel_flash.blocks import cells
from citadel_flash.magic import LayoutError

CASES = Path(__file__).parent / "cases" / "layout"

@pytest.fixture
def built(tmp_path):
    out = tmp_path / "gds"
    build.build_cell("prim_diffpair", CASES, out, tmp_path / "work")
    return out


def test_pair_is_built_with_its_intent(built):
    assert (built / "prim_diffpair.gds").stat().st_size > 0
    intent = json.loads((built / "prim_diffpair.intent.json").read_text())
    pair = intent["primitives"][0]
    assert pair["primitive"] == "DiffPair"
    assert pair["pattern"] == "ABBA"
    assert [port["name"] for port in intent["ports"]] == ["INP", "INN", "OUTP", "OUTN", "TAIL", "VSS"]


def test_bad_netlist_leaves_the_last_build_in_place(built, tmp_path):
    before = (built / "prim_diffpair.gds").read_bytes()
    with pytest.raises(LayoutError, match=r"sides have 2 and 1 units"):
        build.build_cell("prim_diffpair", CASES / "bad", built, tmp_path / "work")
    assert (built / "prim_diffpair.gds").read_bytes() == before
    assert (built / "prim_diffpair.intent.json").is_file()


def test_unknown_cell_is_refused(tmp_path):
    with pytest.raises(LayoutError, match=r"no layout recipe for cell 'nokit_cell'"):
        build.build_cell("nokit_cell", CASES, tmp_path, tmp_path)


def test_cli_reports_a_missing_netlist(tmp_path, capsys):
    status = build.main(["prim_mirror", "--netlists", str(tmp_path), "--out", str(tmp_path / "gds"),
                         "--work", str(tmp_path / "work")])
    assert status == 1
    assert "prim_mirror.spice does not exist" in capsys.readouterr().err


def test_size_cell_recipe_states_the_one_to_three_offset():
    subcircuit = netlist.cell(CASES / "prim_mirror_sizes.spice", "prim_mirror_sizes")
    mirrors = {mirror.name: mirror.intent() for mirror in cells.prim_mirror_sizes(subcircuit).primitives()}
    assert mirrors["mirror4"]["pattern"] == "AABA"
    assert mirrors["mirror4"]["centroid_offset"]["MOUT4"][0] == pytest.approx(2 / 3)
    assert mirrors["mirror1"]["ring"] == "ntap"
    assert all(offset == [0, 0] for name in ("mirror1", "mirror2", "mirror3")
               for offset in mirrors[name]["centroid_offset"].values())


def test_size_cell_without_a_device_names_it():
    subcircuit = netlist.cell(CASES / "bad" / "prim_mirror_sizes.spice", "prim_mirror_sizes")
    with pytest.raises(LayoutError, match=r"prim_mirror_sizes: the schematic has no device MOUT4"):
        cells.prim_mirror_sizes(subcircuit)


def test_cell_drawn_by_another_cells_recipe(tmp_path):
    netlists = tmp_path / "netlist"
    netlists.mkdir()
    text = (CASES / "prim_diffpair.spice").read_text().replace("prim_diffpair", "sweep0")
    (netlists / "sweep0.spice").write_text(text)
    build.build_cell("sweep0", netlists, tmp_path / "gds", tmp_path / "work", recipe="prim_diffpair")
    intent = json.loads((tmp_path / "gds" / "sweep0.intent.json").read_text())
    assert intent["cell"] == "sweep0"
    assert intent["primitives"][0]["pattern"] == "ABBA"


def test_unknown_recipe_is_refused(tmp_path):
    with pytest.raises(LayoutError, match=r"no layout recipe for cell 'nokit_recipe'"):
        build.build_cell("prim_diffpair", CASES, tmp_path, tmp_path, recipe="nokit_recipe")
