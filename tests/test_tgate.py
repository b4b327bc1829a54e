import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from citadel_flash import netlist
from citadel_flash.blocks import cells
from citadel_flash.blocks import floorplan as fp
from citadel_flash.blocks.floorplan import Floorplan, Group, compose
from citadel_flash.magic import LayoutError
from citadel_flash.primitives import Member, TransmissionGate

CASES = Path(__file__).parent / "cases" / "layout"
SHAPES = Path(__file__).parent / "fixtures" / "floorplan"
NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"


def device(name, model, d, g, s, b, count, width, length, fingers=1):
    return Member(name, model, width, length, count, (("d", d), ("g", g), ("s", s), ("b", b)), fingers)


def nfet(name="MN", d="OUT", g="CLK", s="IN", b="VSS", count=4, width=2.0, length=0.15, model=NFET):
    return device(name, model, d, g, s, b, count, width, length)


def pfet(name="MP", d="IN", g="CLKB", s="OUT", b="VDD", count=4, width=3.0, length=0.35, model=PFET):
    return device(name, model, d, g, s, b, count, width, length)


def dummy_pair(make, prefix, clock, count, changes):
    first = dict(name=f"{prefix}I", d="IN", g=clock, s="IN", count=count)
    second = dict(name=f"{prefix}O", d="OUT", g=clock, s="OUT", count=count)
    first.update(changes.get("input", {}))
    second.update(changes.get("output", {}))
    return [make(**first), make(**second)]


def nfet_dummies(count=2, **changes):
    return dummy_pair(nfet, "MND", "CLKB", count, changes)


def pfet_dummies(count=2, **changes):
    return dummy_pair(pfet, "MPD", "CLK", count, changes)


def gate(**changes):
    arguments = dict(nfet=nfet(), pfet=pfet(), nfet_dummies=nfet_dummies(), pfet_dummies=pfet_dummies())
    arguments.update(changes)
    return TransmissionGate("tgate", **arguments)


# intent

def test_each_half_states_its_intent():
    nmos, pmos = [half.intent() for half in gate().halves()]
    assert nmos == {
        "primitive": "TransmissionGate",
        "name": "tgate_nmos",
        "part": "nmos",
        "model": NFET,
        "unit": {"w": 2.0, "l": 0.15, "nf": 1},
        "mirrored": False,
        "groups": {"MN": 4, "MNDI": 2, "MNDO": 2},
        "nets": {"MN": {"d": "OUT", "g": "CLK", "s": "IN", "b": "VSS"},
                 "MNDI": {"d": "IN", "g": "CLKB", "s": "IN", "b": "VSS"},
                 "MNDO": {"d": "OUT", "g": "CLKB", "s": "OUT", "b": "VSS"}},
        "fingers": {"MN": 1, "MNDI": 1, "MNDO": 1},
        "pattern": "BBAAAACC",
        "dummies": 0,
        "ring": "ptap",
        "rail": "VSS",
        "device_ratio": 1.5,
        "dummy_ratio": 0.5,
    }
    assert pmos["part"] == "pmos"
    assert pmos["mirrored"] is True
    assert (pmos["ring"], pmos["rail"]) == ("ntap", "VDD")
    assert pmos["unit"] == {"w": 3.0, "l": 0.35, "nf": 1}
    assert pmos["nets"]["MPDO"] == {"d": "OUT", "g": "CLK", "s": "OUT", "b": "VDD"}
    assert pmos["device_ratio"] == 1.5


def test_without_dummies_the_ratio_is_null():
    nmos, pmos = gate(nfet_dummies=(), pfet_dummies=()).intent()
    assert nmos["dummy_ratio"] is None and pmos["dummy_ratio"] is None
    assert nmos["pattern"] == "AAAA"
    assert nmos["groups"] == {"MN": 4}


def test_odd_switch_without_dummies_is_accepted():
    nmos, _ = gate(nfet=nfet(count=3), nfet_dummies=(), pfet_dummies=()).intent()
    assert nmos["groups"] == {"MN": 3}
    assert nmos["device_ratio"] == 2.0


def test_rows_put_the_input_towards_the_input_dummy():
    nmos, pmos = gate().halves()
    drawn = [(unit.group, unit.nets["left"], unit.nets["right"]) for unit in nmos.row().sub_rows()[0]]
    assert drawn[1:4] == [("MNDI", "IN", "IN"), ("MN", "IN", "OUT"), ("MN", "OUT", "IN")]
    # the pmos half reads right to left, so its output dummy faces the nmos output dummy across the axis
    assert [unit.group for unit in pmos.row().sub_rows()[0]][:2] == ["MPDO", "MPDO"]


def test_the_halves_share_no_ring():
    nmos, pmos = gate().halves()
    assert {nmos.ring_kind, pmos.ring_kind} == {"ptap", "ntap"}
    assert nmos.members[0].name == "MN" and pmos.members[0].name == "MP"


# limits

def test_pfet_at_minimum_length_is_accepted():
    assert gate(pfet=pfet(length=0.35), pfet_dummies=pfet_dummies()).pmos.intent()["unit"]["l"] == 0.35


def test_pfet_just_under_minimum_length_is_refused():
    short = [replace(dummy, length=0.345) for dummy in pfet_dummies()]
    with pytest.raises(LayoutError, match=r"tgate: pfet MP has L = 0.345 um, under the 0.35 um"):
        gate(pfet=pfet(length=0.345), pfet_dummies=short)


@pytest.mark.parametrize("count", [1, 3])
def test_nfet_dummy_one_unit_off_half_is_refused(count):
    with pytest.raises(LayoutError, match=rf"nfet_dummies MNDO has m = {count}, but a dummy of exactly half of MN "
                                          r"\(m = 4\) has m = 2"):
        gate(nfet_dummies=nfet_dummies(output={"count": count}))


@pytest.mark.parametrize("count", [1, 3])
def test_pfet_dummy_one_unit_off_half_is_refused(count):
    with pytest.raises(LayoutError, match=rf"pfet_dummies MPDI has m = {count}"):
        gate(pfet_dummies=pfet_dummies(input={"count": count}))


def test_odd_switch_with_dummies_of_its_own_unit_is_refused():
    with pytest.raises(LayoutError, match=r"tgate: nfet_dummies MNDI has the unit of MN, whose m = 5 has no half; "
                                          r"dummies of an odd switch take half its W \(1 um\) at m = 5"):
        gate(nfet=nfet(count=5))
    with pytest.raises(LayoutError, match=r"tgate: pfet_dummies MPDI has the unit of MP, whose m = 3 has no half"):
        gate(pfet=pfet(count=3))


def half_width(count, width):
    return nfet_dummies(count, input={"width": width}, output={"width": width})


def test_one_unit_switch_takes_dummies_of_half_its_width():
    nmos, _ = gate(nfet=nfet(count=1, width=20.0), nfet_dummies=half_width(1, 10.0)).intent()
    assert nmos["groups"] == {"MN": 1, "MNDI": 1, "MNDO": 1}
    assert nmos["pattern"] == "BAC"
    assert nmos["dummy_ratio"] == 0.5
    widths = [unit.device.width for unit in gate(nfet=nfet(count=1, width=20.0),
                                                  nfet_dummies=half_width(1, 10.0)).nmos.row().units]
    assert widths == [10.0, 20.0, 10.0]


def test_odd_switch_takes_half_width_dummies_at_its_own_count():
    nmos, _ = gate(nfet=nfet(count=3), nfet_dummies=half_width(3, 1.0)).intent()
    assert nmos["groups"] == {"MN": 3, "MNDI": 3, "MNDO": 3}


@pytest.mark.parametrize("width", [0.995, 1.005])
def test_dummy_just_off_half_the_width_is_refused(width):
    with pytest.raises(LayoutError, match=rf"nfet_dummies MNDI has units of {width}/0.15 um nf = 1, and MN of "
                                          r"2.0/0.15 um nf = 1; a dummy takes the unit of its switch"):
        gate(nfet=nfet(count=1), nfet_dummies=half_width(1, width))


@pytest.mark.parametrize("count", [2, 4])
def test_half_width_dummy_off_the_switch_count_is_refused(count):
    with pytest.raises(LayoutError, match=rf"nfet_dummies MNDI has m = {count} at half the W of MN, which needs "
                                          r"m = 3, the count of its switch"):
        gate(nfet=nfet(count=3), nfet_dummies=half_width(count, 1.0))


def test_half_width_dummies_of_an_even_switch_are_refused():
    with pytest.raises(LayoutError, match=r"nfet_dummies MNDI has units of 1.0/0.15 um nf = 1, and MN of 2.0/0.15 um "
                                          r"nf = 1; a dummy takes the unit of its switch, or half its W where the "
                                          r"switch has an odd unit count"):
        gate(nfet_dummies=half_width(4, 1.0))


def test_dummy_of_another_width_is_refused():
    with pytest.raises(LayoutError, match=r"nfet_dummies MNDI has units of 2.005/0.15 um nf = 1, and MN of "
                                          r"2.0/0.15 um nf = 1; a dummy takes the unit of its switch"):
        gate(nfet_dummies=nfet_dummies(input={"width": 2.005}))


def test_dummy_of_another_length_is_refused():
    with pytest.raises(LayoutError, match=r"pfet_dummies MPDO has units of 3.0/0.355 um"):
        gate(pfet_dummies=pfet_dummies(output={"length": 0.355}))


def test_dummies_on_one_switch_only_are_refused():
    with pytest.raises(LayoutError, match=r"pfet_dummies is empty; dummy switches go on both switches or on neither"):
        gate(pfet_dummies=())


def test_a_single_dummy_is_refused():
    with pytest.raises(LayoutError, match=r"nfet_dummies takes an input and an output dummy, got 1 devices"):
        gate(nfet_dummies=nfet_dummies()[:1])


# models

def test_pfet_model_as_nfet_is_refused():
    with pytest.raises(LayoutError, match=r"tgate: nfet MN is pfet_01v8_lvt; the nfet switch must be nfet_01v8_lvt"):
        gate(nfet=nfet(model=PFET, length=0.35))


def test_nfet_model_as_pfet_is_refused():
    with pytest.raises(LayoutError, match=r"tgate: pfet MP is nfet_01v8_lvt"):
        gate(pfet=pfet(model=NFET))


def test_dummy_of_the_other_model_is_refused():
    with pytest.raises(LayoutError, match=r"pfet_dummies MPDO is nfet_01v8_lvt, but its switch MP is pfet_01v8_lvt"):
        gate(pfet_dummies=pfet_dummies(output={"model": NFET}))


# nets

@pytest.mark.parametrize("changes, message", [
    ({"pfet": pfet(d="IN", s="MID")}, r"pfet MP joins IN and MID, but nfet MN joins OUT and IN"),
    ({"nfet": nfet(d="IN")}, r"nfet MN has drain and source both on IN"),
    ({"pfet": pfet(g="CLK")}, r"share gate CLK; the switches take complementary clocks"),
    ({"nfet": nfet(g="OUT")}, r"nfet MN has its gate on OUT, which it switches"),
    ({"pfet": pfet(b="CLK")}, r"pfet MP has its body on CLK, a signal net"),
    ({"pfet": pfet(b="VSS")}, r"share body VSS; each takes the rail of its own well"),
])
def test_switches_that_form_no_transmission_gate_are_refused(changes, message):
    with pytest.raises(LayoutError, match=message):
        gate(**changes)


@pytest.mark.parametrize("dummies, message", [
    ({"nfet_dummies": nfet_dummies(input={"s": "OUT"})},
     r"nfet_dummies MNDI has drain IN and source OUT; a dummy switch has both on IN or on OUT"),
    ({"nfet_dummies": nfet_dummies(output={"d": "VSS", "s": "VSS"})}, r"nfet_dummies MNDO has drain VSS"),
    ({"nfet_dummies": nfet_dummies(input={"g": "CLK"})},
     r"nfet_dummies MNDI has its gate on CLK; a dummy of MN takes the complementary clock CLKB"),
    ({"pfet_dummies": pfet_dummies(output={"g": "CLKB"})}, r"pfet_dummies MPDO has its gate on CLKB"),
    ({"pfet_dummies": pfet_dummies(input={"b": "VDDA"})}, r"pfet_dummies MPDI has its body on VDDA, and MP on VDD"),
    ({"nfet_dummies": nfet_dummies(output={"d": "IN", "s": "IN"})},
     r"nfet_dummies MNDI and MNDO both sit on IN; the input and output dummies sit on opposite ends"),
    ({"pfet_dummies": pfet_dummies(input={"d": "OUT", "s": "OUT"}, output={"d": "IN", "s": "IN"})},
     r"pfet_dummies MPDI is given as the input dummy but sits on OUT, while the input dummy of MN sits on IN"),
])
def test_dummies_on_the_wrong_nets_are_refused(dummies, message):
    with pytest.raises(LayoutError, match=message):
        gate(**dummies)


# garbled input

@pytest.mark.parametrize("changes, message", [
    ({"nfet": "MN"}, r"tgate: nfet must be a schematic device, got 'MN'"),
    ({"pfet_dummies": [None, None]}, r"tgate: pfet_dummies must be a schematic device, got None"),
    ({"nfet": nfet(count="4")}, r"tgate: nfet MN has m = '4'; a unit count is a whole number of at least 1"),
    ({"nfet_dummies": nfet_dummies(count=0)}, r"tgate: nfet_dummies MNDI has m = 0"),
    ({"pfet": Member("MP", PFET, 3.0, 0.35, 4, (("p", "IN"), ("n", "OUT"), ("b", "VDD")))},
     r"pfet MP has terminals b, n, p; a switch is a transistor with d, g, s and b"),
])
def test_garbled_devices_are_refused(changes, message):
    with pytest.raises(LayoutError, match=message):
        gate(**changes)


# the test cell

def test_recipe_places_the_halves_side_by_side():
    subcircuit = netlist.cell(CASES / "prim_tgate.spice", "prim_tgate")
    plan = cells.prim_tgate(subcircuit)
    assert len(plan.tiers) == 1
    assert [[primitive.name for primitive in group.primitives] for group in plan.tiers[0]] == [["tgate_nmos"],
                                                                                                 ["tgate_pmos"]]
    assert [primitive.intent()["dummy_ratio"] for primitive in plan.primitives()] == [0.5, 0.5]


def test_recipe_refuses_a_dummy_off_by_one():
    subcircuit = netlist.cell(CASES / "bad" / "prim_tgate.spice", "prim_tgate")
    with pytest.raises(LayoutError, match=r"nfet_dummies MNDO has m = 1"):
        cells.prim_tgate(subcircuit)


def test_size_cell_places_one_gate_a_tier():
    subcircuit = netlist.cell(CASES / "prim_tgate_sizes.spice", "prim_tgate_sizes")
    plan = cells.prim_tgate_sizes(subcircuit)
    assert [[[primitive.name for primitive in group.primitives] for group in tier] for tier in plan.tiers] == [
        [[f"tgate{index}_nmos"], [f"tgate{index}_pmos"]] for index in (1, 2, 3, 4)]
    ratios = [primitive.intent()["dummy_ratio"] for primitive in plan.primitives()]
    assert ratios == [None, None, 0.5, 0.5, 0.5, 0.5, None, None]
    track_hold = plan.tiers[2][0].primitives[0]
    assert [unit.device.width for unit in track_hold.row().units] == [10.0, 20.0, 10.0]


def test_size_cell_with_part_of_a_dummy_set_names_the_missing_device():
    subcircuit = netlist.cell(CASES / "bad" / "prim_tgate_sizes.spice", "prim_tgate_sizes")
    with pytest.raises(LayoutError, match=r"prim_tgate_sizes: the schematic has no device MPDO2"):
        cells.prim_tgate_sizes(subcircuit)


def test_composed_gate_reaches_every_port(tmp_path):
    probe_dir = tmp_path / "probe"
    shutil.copytree(SHAPES, probe_dir)
    small = gate(nfet=nfet(width=1.0, count=2), pfet=pfet(width=1.0, count=2),
                 nfet_dummies=[replace(dummy, width=1.0) for dummy in nfet_dummies(count=1)],
                 pfet_dummies=[replace(dummy, width=1.0) for dummy in pfet_dummies(count=1)])
    plan = Floorplan([[Group([small.nmos]), Group([small.pmos])]])
    cell = compose("tgate_cell", plan, ["IN", "OUT", "CLK", "CLKB", "VDD", "VSS"], probe_dir)
    assert [port for port, _, _ in cell.ports] == ["IN", "OUT", "CLK", "CLKB", "VDD", "VSS"]
    assert [primitive["part"] for primitive in cell.intent["primitives"]] == ["nmos", "pmos"]
    assert cell.intent["floorplan"] == [[[["tgate_nmos"]], [["tgate_pmos"]]]]


def compose_gate(tmp_path, drawn):
    probe_dir = tmp_path / "probe"
    shutil.copytree(SHAPES, probe_dir)
    plan = Floorplan([[Group([drawn.nmos]), Group([drawn.pmos])]])
    return compose("tgate_cell", plan, ["IN", "OUT", "CLK", "CLKB", "VDD", "VSS"], probe_dir)


def one_unit(**changes):
    arguments = dict(nfet=nfet(count=1, width=1.0), pfet=pfet(count=1, width=1.0), nfet_dummies=(), pfet_dummies=())
    arguments.update(changes)
    return gate(**arguments)


def test_a_one_unit_gate_of_the_shortest_nfet_is_routed(tmp_path):
    # the nmos row is too narrow for a column of both IN and OUT, so one of them takes the ring clearance
    cell = compose_gate(tmp_path, one_unit())
    assert cell.routes["IN"].risers and cell.routes["OUT"].risers


def test_the_track_and_hold_switch_is_drawn_with_and_without_its_dummies(tmp_path):
    def pfet_of(name, d, g, s, width):
        return device(name, PFET, d, g, s, "VDD", 1, width, 0.35, fingers=2)

    switch = dict(nfet=nfet(count=1, width=20.0), pfet=pfet_of("MP", "IN", "CLKB", "OUT", 15.0))
    bare = compose_gate(tmp_path / "bare", gate(**switch, nfet_dummies=(), pfet_dummies=()))
    assert bare.routes["OUT"].risers
    dummies = dict(nfet_dummies=half_width(1, 10.0),
                   pfet_dummies=[pfet_of("MPDI", "IN", "CLK", "IN", 7.5), pfet_of("MPDO", "OUT", "CLK", "OUT", 7.5)])
    cell = compose_gate(tmp_path / "dummies", gate(**switch, **dummies))
    nmos, pmos = cell.intent["primitives"]
    assert nmos["groups"] == {"MN": 1, "MNDI": 1, "MNDO": 1} and nmos["pattern"] == "BAC"
    assert pmos["fingers"] == {"MP": 2, "MPDI": 2, "MPDO": 2} and pmos["dummy_ratio"] == 0.5


@pytest.mark.parametrize("fingers, size", [(1, "1/0.35 um m = 1"), (4, "4/0.35 um nf = 4 m = 1")])
def test_a_gate_left_without_a_column_is_refused_by_its_devices(tmp_path, monkeypatch, fingers, size):
    monkeypatch.setattr(fp, "JOG_CANDIDATES", 0)
    drawn = one_unit(pfet=device("MP", PFET, "IN", "CLKB", "OUT", "VDD", 1, 1.0, 0.35, fingers))
    with pytest.raises(LayoutError, match=r"tgate_cell: net IN: no free metal3 spine between y = [0-9.]+ and [0-9.]+ um, "
                                          r"for the buses of tgate_nmos \(MN nfet_01v8_lvt 1/0.15 um m = 1\) and "
                                          rf"tgate_pmos \(MP pfet_01v8_lvt {size}\)$"):
        compose_gate(tmp_path, drawn)
