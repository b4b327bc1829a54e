from pathlib import Path

import pytest

from citadel_flash import netlist
from citadel_flash.netlist import NetlistError

CASES = Path(__file__).parent / "cases" / "netlist"


def test_reads_sizes_nets_and_units():
    pair = netlist.cell(CASES / "good.spice", "pair")
    assert pair.ports == ["INP", "INN", "OUTP", "OUTN", "TAIL", "VSS"]
    member = pair.members["MA"]
    assert (member.model, member.width, member.length, member.units) == ("nfet_01v8_lvt", 1.0, 0.3, 2)
    assert member.net("d") == "OUTN" and member.net("g") == "INP" and member.net("s") == "TAIL"
    resistor = pair.members["R1"]
    assert (resistor.model, resistor.width, resistor.length, resistor.units) == ("res_high_po_0p35", 0.35, 3.0, 1)
    assert resistor.net("p") == "OUTP" and resistor.net("n") == "OUTN"


def test_missing_file_names_the_step():
    with pytest.raises(netlist.NetlistError, match=r"does not exist; run the xschem netlist step"):
        netlist.read(CASES / "absent.spice")


def test_missing_cell_lists_what_is_there():
    with pytest.raises(netlist.NetlistError, match=r"no .subckt comparator \(found pair\)"):
        netlist.cell(CASES / "good.spice", "comparator")


@pytest.mark.parametrize("case, message", [
    ("fingers.spice", r"fingers.spice:2: MA has nf = 2.5; a finger count must be a whole number"),
    ("resistor_fingers.spice", r"resistor_fingers.spice:2: R1 is a resistor with nf = 2"),
    ("bare_resistor.spice", r"bare_resistor.spice:2: R1 is a bare SPICE element"),
    ("no_width.spice", r"no_width.spice:2: MA has no W"),
    ("unterminated.spice", r".subckt pair has no .ends"),
    ("three_terminals.spice", r"MA has 3 terminals, nfet_01v8_lvt takes 4"),
    ("fractional_m.spice", r"MA has m = 1.5"),
    ("garbled_size.spice", r"'1x5' is not a number|unit 'x' of '1x5'"),
])
def test_bad_netlists_are_refused_with_their_line(case, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read(CASES / case)


def test_multi_finger_device_gives_the_width_of_one_finger():
    member = netlist.cell(CASES / "multi_finger.spice", "tail").members["MT"]
    assert (member.width, member.fingers, member.units) == (16.0, 3, 1)
    assert member.device().parameters()["nf"] == 3


def test_subcells_are_flattened_with_prefixed_names():
    outer = netlist.cell(CASES / "hierarchy.spice", "outer")
    assert sorted(outer.members) == ["R0", "U1_M1", "U1_R1", "U2_M1", "U2_R1"]
    assert outer.members["U1_M1"].nets == (("d", "MID"), ("g", "A"), ("s", "U1_DRAIN"), ("b", "VSS"))
    assert outer.members["U2_M1"].nets == (("d", "B"), ("g", "MID"), ("s", "U2_DRAIN"), ("b", "VSS"))
    assert outer.members["U2_M1"].units == 2
    assert not outer.instances


def test_instance_with_the_wrong_connection_count_fails():
    with pytest.raises(NetlistError, match=r"instance U1 of inner in outer has 2 connections, inner has 3 ports"):
        netlist.cell(CASES / "bad_hierarchy.spice", "outer")


def test_a_cell_that_instantiates_itself_fails():
    with pytest.raises(NetlistError, match=r"subcircuit outer instantiates itself"):
        netlist.cell(CASES / "loop_hierarchy.spice", "outer")
