import os
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from citadel_flash import netlist

ROOT = Path(__file__).resolve().parents[1]
XSCHEM = ROOT / "xschem"
RECIPE_NETLIST = Path(__file__).parent / "cases" / "layout" / "interp_array.spice"

sys.path.insert(0, str(XSCHEM))

import draw_interp_array  # noqa: E402


def netlist_schematic(folder):
    """Netlist the committed interp_array.sch the way the Makefile does."""
    if shutil.which("xschem") is None:
        pytest.skip("xschem is not on PATH")
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem/xschemrc"
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--tcl",
                    "set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :xschem",
                    "--rcfile", str(rcfile), "-o", str(folder), "-N", "interp_array.spice",
                    "xschem/interp_array.sch"], cwd=ROOT, check=True, capture_output=True)
    return folder / "interp_array.spice"


def signature(member):
    # the two ends of a resistor are interchangeable
    nets = dict(member.nets)
    if "p" in nets:
        ends = tuple(sorted((nets.pop("p"), nets.pop("n"))))
        nets = {"ends": ends, **nets}
    return member.model, member.width, member.length, member.units, member.fingers, sorted(nets.items())


def differences(cell, expected):
    found = []
    if sorted(cell.ports) != sorted(expected.ports):
        found.append(f"ports {sorted(set(cell.ports) ^ set(expected.ports))}")
    for name in sorted(set(cell.members) | set(expected.members)):
        if name not in cell.members or name not in expected.members:
            found.append(f"{name} on one side only")
        elif signature(cell.members[name]) != signature(expected.members[name]):
            found.append(f"{name}: {cell.members[name]} against {expected.members[name]}")
    if cell.instances or expected.instances:
        found.append(f"unexpanded instances {sorted(cell.instances) + sorted(expected.instances)}")
    return found


def test_committed_schematic_and_symbol_are_what_the_script_writes(tmp_path):
    draw_interp_array.write(tmp_path)
    for name in ("interp_array.sch", "interp_array.sym"):
        assert (tmp_path / name).read_text() == (XSCHEM / name).read_text(), name


def test_schematic_netlists_to_the_recipe_netlist(tmp_path):
    cell = netlist.cell(netlist_schematic(tmp_path), "interp_array")
    expected = netlist.cell(RECIPE_NETLIST, "interp_array")
    assert len(cell.members) == len(expected.members) == 216
    assert differences(cell, expected) == []


def test_a_swapped_network_resistor_is_caught():
    expected = netlist.cell(RECIPE_NETLIST, "interp_array")
    cell = netlist.cell(RECIPE_NETLIST, "interp_array")
    first, second = cell.members["RPA3"], cell.members["RPB3"]
    cell.members["RPA3"] = replace(first, nets=second.nets)
    assert differences(cell, expected) == [f"RPA3: {cell.members['RPA3']} against {first}"]


def test_resistor_ends_may_come_in_either_order():
    expected = netlist.cell(RECIPE_NETLIST, "interp_array")
    cell = netlist.cell(RECIPE_NETLIST, "interp_array")
    member = cell.members["A4_RS1"]
    (p, first), (n, second), body = member.nets
    cell.members["A4_RS1"] = replace(member, nets=((p, second), (n, first), body))
    assert differences(cell, expected) == []


def test_taps_and_outputs_follow_k():
    assert [draw_interp_array.k_of(index) for index in range(10)] == list(range(-9, 10, 2))
    assert [draw_interp_array.output(index, "P") for index in (0, 1, 8, 9)] == ["DLP", "OP01", "OP15", "DHP"]
    assert [draw_interp_array.midpoint(index, "N") for index in (0, 1, 7, 8)] == ["M00N", "ON02", "ON14", "M16N"]
