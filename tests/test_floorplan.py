import shutil
from pathlib import Path

import pytest

from citadel_flash.blocks import floorplan as fp
from citadel_flash.blocks.floorplan import Floorplan, Group, Route, Stack, check_twins, compose, twin_mismatch
from citadel_flash.magic import LayoutError, Rect, Script, micrometres, units
from citadel_flash.primitives import DiffPair, Member, ResistorArray, Transistors

SHAPES = Path(__file__).parent / "fixtures" / "floorplan"


@pytest.fixture
def probe_dir(tmp_path):
    target = tmp_path / "probe"
    shutil.copytree(SHAPES, target)
    return target


def nfet(name, d, g, s, units_count=1, width=1.0, length=0.15, fingers=1, model="nfet_01v8_lvt", b="VSS"):
    return Member(name, model, width, length, units_count, (("d", d), ("g", g), ("s", s), ("b", b)), fingers)


def pfet(name, d, g, s, units_count=1, fingers=1):
    return nfet(name, d, g, s, units_count, 1.0, 0.35, fingers, "pfet_01v8_lvt", "VDD")


def resistor(name, p, n):
    return Member(name, "res_high_po_0p35", 0.35, 3.45, 1, (("p", p), ("n", n), ("b", "VSS")))


def route(net, risers=(), trunks=()):
    result = Route(net)
    result.risers = [Rect(0, 0, units(0.38), units(length)) for length in risers]
    result.trunks = [Rect(0, 0, units(length), units(0.38)) for length in trunks]
    return result


# twin lengths

def test_twin_mismatch_picks_the_worst_pair_and_layer_in_either_order():
    routes = {"A1": route("A1", [10], [4]), "A2": route("A2", [10], [5]),
              "B1": route("B1", [8]), "B2": route("B2", [11])}
    assert twin_mismatch(routes, (("A1", "A2"), ("B1", "B2"))) == (3.0, ("B1", "B2"), "metal3")
    assert twin_mismatch(routes, (("B1", "B2"), ("A1", "A2"))) == (3.0, ("B1", "B2"), "metal3")
    routes["B2"] = route("B2", [6])
    assert twin_mismatch(routes, (("A1", "A2"), ("B1", "B2"))) == (2.0, ("B1", "B2"), "metal3")


def test_twins_just_inside_the_tolerance_pass():
    routes = {"L1": route("L1", [10]), "L2": route("L2", [12])}
    assert check_twins(routes, (("L1", "L2"),))[0] == 2.0


def test_twins_just_past_the_tolerance_are_refused():
    routes = {"L1": route("L1", [10]), "L2": route("L2", [12.01])}
    with pytest.raises(LayoutError, match=r"twin nets L1 and L2 differ by 2.010 um of metal3"):
        check_twins(routes, (("L1", "L2"),))


def test_a_twin_without_a_route_is_refused():
    with pytest.raises(LayoutError, match=r"twin nets L1 and L2: L2 has no route"):
        twin_mismatch({"L1": route("L1", [1])}, (("L1", "L2"),))


# router

def test_a_second_net_takes_a_free_column():
    router = fp._Router(Script("t"), (units(-20), units(20)))
    bus = (Rect(units(-3), 0, units(3), units(0.26)), (units(-3), units(3)))
    upper = (Rect(units(-3), units(10), units(3), units(10.26)), (units(-3), units(3)))
    first = router.route("A", [bus, upper])
    second = router.route("B", [(bus[0].moved(0, units(1)), bus[1]), (upper[0].moved(0, units(1)), upper[1])])
    assert len(first.risers) == 1 and len(second.risers) == 1
    gap = abs(first.risers[0].cx - second.risers[0].cx) - fp.RISER_WIDTH
    assert gap >= fp.METAL_SPACING


def test_other_nets_keep_clear_of_a_critical_net_where_they_can():
    router = fp._Router(Script("t"), (units(-20), units(20)))
    router.tracks.critical = {"L1"}
    reach = (units(-8), units(8))
    router.route("L1", [(Rect(units(-1), 0, units(1), units(0.26)), reach),
                        (Rect(units(-1), units(10), units(1), units(10.26)), reach)])
    other = router.route("TT", [(Rect(units(-1), units(1), units(1), units(1.26)), reach),
                                (Rect(units(-1), units(9), units(1), units(9.26)), reach)])
    gap = abs(router.routes["L1"].risers[0].cx - other.risers[0].cx) - fp.RISER_WIDTH
    assert gap >= fp.KEEP_OUT


def test_a_net_beside_the_cell_gets_a_spine_on_each_side():
    router = fp._Router(Script("t"), (units(-10), units(10)))
    pins = [(Rect(units(-6), 0, units(-4), units(0.26)), (units(-6), units(-4))),
            (Rect(units(4), 0, units(6), units(0.26)), (units(4), units(6))),
            (Rect(units(-2), units(8), units(2), units(8.26)), (units(-2), units(2)))]
    result = router.route_beside("VSS", pins)
    spines = sorted(micrometres(rect.cx) for rect in result.risers if rect.height > units(5))
    assert spines == pytest.approx([-10.7, 10.7])
    assert sum(rect.width for rect in result.trunks if rect.cx < 0) == \
        sum(rect.width for rect in result.trunks if rect.cx > 0)


def test_halves_beside_the_cell_that_share_no_bus_are_joined_across():
    router = fp._Router(Script("t"), (units(-10), units(10)), 0, units(20))
    pins = [(Rect(units(-6), units(4), units(-4), units(4.26)), (units(-6), units(-4))),
            (Rect(units(4), units(4), units(6), units(4.26)), (units(4), units(6)))]
    result = router.route_beside("VDD", pins)
    across = [rect for rect in result.trunks if rect.x1 < units(-10) and rect.x2 > units(10)]
    assert len(across) == 1


def test_halves_joined_by_a_bus_get_no_trunk_across():
    router = fp._Router(Script("t"), (units(-10), units(10)), 0, units(20))
    pins = [(Rect(units(-6), units(4), units(-4), units(4.26)), (units(-6), units(-4))),
            (Rect(units(4), units(4), units(6), units(4.26)), (units(4), units(6))),
            (Rect(units(-2), units(8), units(2), units(8.26)), (units(-2), units(2)))]
    result = router.route_beside("VDD", pins)
    assert not [rect for rect in result.trunks if rect.x1 < units(-10) and rect.x2 > units(10)]


def test_halves_with_no_free_height_are_refused():
    router = fp._Router(Script("t"), (units(-10), units(10)), units(4), units(4))
    pins = [(Rect(units(-6), units(4), units(-4), units(4.26)), (units(-6), units(-4))),
            (Rect(units(4), units(4), units(6), units(4.26)), (units(4), units(6)))]
    router.tracks.add_trunk("OTHER", Rect(units(-12), units(3), units(12), units(5)))
    with pytest.raises(LayoutError, match=r"net VDD: no free metal4 height joins its spines"):
        router.route_beside("VDD", pins)


# placement

def pair_floorplan(**extra):
    pair = DiffPair("pair", nfet("MA", "OUTA", "INA", "T", 2), nfet("MB", "OUTB", "INB", "T", 2))
    tail = Transistors("tail", [nfet("MT", "T", "BIAS", "VSS", 1, 16.0, 0.5, 3)])
    load_a = ResistorArray("load_a", [resistor("RA", "OUTA", "VDD")], rail="VSS")
    load_b = ResistorArray("load_b", [resistor("RB", "OUTB", "VDD")], rail="VSS", mirrored=True)
    return Floorplan([[Group([tail])], [Group([load_a]), Group([pair]), Group([load_b])]],
                     twins=(("OUTA", "OUTB"), ("INA", "INB")), **extra)


PORTS = ["INA", "INB", "OUTA", "OUTB", "BIAS", "VDD", "VSS"]


def test_mirrored_halves_route_as_twins(probe_dir):
    cell = compose("pair_cell", pair_floorplan(), PORTS, probe_dir)
    one, two = cell.routes["OUTA"].lengths(), cell.routes["OUTB"].lengths()
    # the pair's two output buses lie one bus pitch apart, so only metal3 may differ, and by little
    assert one["metal4"] == two["metal4"]
    assert abs(one["metal3"] - two["metal3"]) <= fp.TWIN_TOLERANCE_UM
    assert cell.intent["twin_mismatch_um"] <= fp.TWIN_TOLERANCE_UM
    assert cell.intent["floorplan"] == [[[["tail"]]], [[["load_a"]], [["pair"]], [["load_b"]]]]


def test_cell_is_centred_and_measured(probe_dir):
    cell = compose("pair_cell", pair_floorplan(), PORTS, probe_dir)
    width, height = cell.size_um
    assert 5 < width < 40 and 10 < height < 60


def test_a_stack_takes_one_place_in_its_tier(probe_dir):
    inverter_n = Transistors("inv_n", [nfet("MN", "Y", "A", "VSS", 3)])
    inverter_p = Transistors("inv_p", [pfet("MP", "Y", "A", "VDD", 1, 4)])
    plan = Floorplan([[Stack([Group([inverter_n]), Group([inverter_p])])]])
    cell = compose("inverter", plan, ["A", "Y", "VDD", "VSS"], probe_dir)
    assert cell.intent["floorplan"] == [[[["inv_n"], ["inv_p"]]]]
    assert len(cell.routes["Y"].risers) == 1


@pytest.mark.parametrize("plan, ports, message", [
    (Floorplan([]), ["A"], r"empty tier or group"),
    (Floorplan([[Group([])]]), ["A"], r"empty tier or group"),
    (Floorplan([[Group([Transistors("inv", [nfet("MN", "Y", "A", "VSS")]),
                        Transistors("inv", [nfet("MM", "Y", "A", "VSS")])])]]), ["A"], r"inv are placed twice"),
    (Floorplan([[Group([Transistors("inv_n", [nfet("MN", "Y", "A", "VSS")]),
                        Transistors("inv_p", [nfet("MP", "Y", "A", "VSS", model="pfet_01v8_lvt", length=0.35)])])]]),
     ["A"], r"mixes ring types"),
    (Floorplan([[Group([Transistors("inv_n", [nfet("MN", "Y", "A", "VSS")])])]]), ["A", "A"], r"listed twice"),
    (Floorplan([[Group([Transistors("inv_n", [nfet("MN", "Y", "A", "VSS")])])]]), ["A", "Z"], r"ports Z reach no"),
    (Floorplan([[Group([Transistors("inv_n", [nfet("MN", "Y", "A", "VSS")])])]], twins=(("Y", "W"),)), ["A"],
     r"twin nets Y and W are not both in the cell"),
])
def test_bad_floorplans_are_refused(plan, ports, message, probe_dir):
    with pytest.raises(LayoutError, match=message):
        compose("bad", plan, ports, probe_dir)


# rows

def test_mirrored_row_reads_right_to_left_with_odd_fingers_turned():
    members = [nfet("MA", "D", "G", "S", 1), nfet("MB", "D2", "G", "S", 1, 1.0, 0.15, 2)]
    plain = Transistors("row", members).row().sub_rows()[0]
    mirrored = Transistors("row", members, mirrored=True).row().sub_rows()[0]
    assert [unit.group for unit in mirrored] == [unit.group for unit in reversed(plain)]
    single_plain, single_mirrored = plain[0], mirrored[-1]
    assert (single_mirrored.nets["left"], single_mirrored.nets["right"]) == \
        (single_plain.nets["right"], single_plain.nets["left"])
    # a two-finger unit has the same net on both outer stripes, so it reads the same either way
    assert mirrored[0].nets == plain[-1].nets


def test_pair_drains_face_a_dummy_or_their_own_net():
    row = DiffPair("pair", nfet("MA", "OUTA", "INA", "T", 2), nfet("MB", "OUTB", "INB", "T", 2)).row()
    stripes = []
    for unit in row.sub_rows()[0]:
        stripes += ["VSS", "VSS"] if unit.dummy else [unit.nets["left"], unit.nets["right"]]
    neighbours = list(zip(stripes[1::2], stripes[2::2]))
    assert ("OUTA", "OUTB") not in neighbours and ("OUTB", "OUTA") not in neighbours


def test_balanced_pair_buses_span_the_row(probe_dir):
    from citadel_flash.magic import probe
    row = DiffPair("pair", nfet("MA", "OUTA", "INA", "T", 2), nfet("MB", "OUTB", "INB", "T", 2)).row()
    shapes = probe({unit.device for unit in row.units}, probe_dir)
    placed = row.draw(Script("t"), (0, 0), shapes)
    spans = {bus.net: (bus.rect.x1, bus.rect.x2) for bus in placed.buses if bus.net in ("OUTA", "OUTB")}
    assert spans["OUTA"] == spans["OUTB"]


# jogs and wells

def risers_too_close(route):
    """Pairs of a route's risers that overlap in height, are not in line and lie closer than the spacing."""
    close = []
    for index, first in enumerate(route.risers):
        for second in route.risers[index + 1:]:
            if first.x1 == second.x1 or first.y2 <= second.y1 or second.y2 <= first.y1:
                continue
            gap = max(second.x1 - first.x2, first.x1 - second.x2)
            if gap < fp.METAL_SPACING:
                close.append((micrometres(first.cx), micrometres(second.cx)))
    return close


@pytest.mark.parametrize("offset", [0.05, 0.19, 0.3])
def test_a_jog_keeps_clear_of_its_own_spine(offset):
    # two buses whose spans end near each other share no column, so one reaches the spine by a jog
    router = fp._Router(Script("t"), (units(-20), units(20)), 0, units(20))
    lower = Rect(units(-3), 0, units(0), units(0.26))
    upper = Rect(units(offset), units(6), units(3), units(6.26))
    result = router.route("OUT", [(lower, (lower.x1, lower.x2)), (upper, (upper.x1, upper.x2))])
    assert len(result.risers) >= 2
    assert risers_too_close(result) == []
    assert all(rect.width * rect.height >= units(0.38) * units(0.64) for rect in result.trunks)


def narrow_bus(x, y):
    """A metal2 bus centred on (x, y) um, too short for a via2 to move along it, so x is its only column."""
    return Rect(units(x) - units(0.1), units(y) - units(0.13), units(x) + units(0.1), units(y) + units(0.13))


def plan(router, spine, buses):
    """The jogs that reach a spine at x = spine um from buses that may not grow."""
    return router._jogs("OUT", units(spine), buses, [fp._span(bus) for bus in buses],
                        [(bus.cx, bus.cx) for bus in buses], [[] for _ in buses],
                        lambda low, high: fp._candidates(low, high, units(spine)))


def metal3_gap(first, second):
    return micrometres(max(second.x1 - first.x2, first.x1 - second.x2))


# the riser is 0.38 um wide, so a spine 0.68 um from it leaves exactly the 0.3 um metal3 spacing
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("gap, free", [(0.3, True), (0.295, False)])
def test_a_jog_riser_keeps_the_metal3_spacing_from_its_spine(side, gap, free):
    router = fp._Router(Script("t"), (units(-20), units(20)), 0, units(20))
    bus = narrow_bus(0, 5)
    spine = side * (0.38 + gap)
    jogs = plan(router, spine, [bus])
    assert (jogs is not None) == free
    if free:
        route = Route("OUT")
        assert router._spine(route, "OUT", units(spine), [bus], jogs, bus.cy, units(8))
        spine_rect, riser = route.risers
        assert metal3_gap(spine_rect, riser) == pytest.approx(gap)
        assert spine_rect.y1 <= riser.y2 and riser.y1 <= spine_rect.y2


# the second jog's trunk lies 0.68 um (0.3 um of metal4 between) or 0.675 um from the first one's
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("height, moved", [(0.68, False), (0.675, True)])
def test_jog_trunks_of_one_net_keep_the_metal4_spacing(side, height, moved):
    router = fp._Router(Script("t"), (units(-20), units(20)), 0, units(20))
    first, second = plan(router, 3.0, [narrow_bus(0, 0), narrow_bus(1.0, side * height)])
    assert first[1] == 0
    expected = side * (height + fp.micrometres(fp.TRUNK_PITCH)) if moved else side * height
    assert second[1] == units(expected)


# risers 0.65 um apart leave 0.27 um of metal3 across, so the second must end 0.3 um above the first
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("height, moved", [(1.48, False), (1.475, True)])
def test_jog_risers_of_one_net_keep_the_metal3_spacing(side, height, moved):
    router = fp._Router(Script("t"), (units(-20), units(20)), 0, units(20))
    first, second = plan(router, 5.0, [narrow_bus(0, 0), narrow_bus(side * 0.65, height)])
    lower = fp.riser_rect(first[0], 0, first[1])
    upper = fp.riser_rect(second[0], min(second[1], units(height)), max(second[1], units(height)))
    assert (second[1] != units(height)) == moved
    assert micrometres(upper.y1 - lower.y2) >= 0.3


@pytest.mark.parametrize("below", [False, True])
@pytest.mark.parametrize("gap, free", [(0, True), (0.295, False), (0.3, True)])
def test_a_riser_in_line_with_its_own_net_touches_it_or_keeps_the_spacing(below, gap, free):
    tracks = fp._Tracks()
    drawn = fp.riser_rect(0, units(2), units(4))
    tracks.add_riser("OUT", drawn)
    end = units(2) - drawn.y1
    if below:
        high = drawn.y1 - units(gap) - end
        low = high - units(2)
    else:
        low = drawn.y2 + units(gap) + end
        high = low + units(2)
    assert tracks.riser_free(0, low, high, "OUT") == free
    # another net never merges
    assert tracks.riser_free(0, low, high, "IN") == (gap >= 0.3)


def test_a_net_grows_over_its_room_only_where_its_reach_is_taken():
    room = (units(-4), units(4))
    buses = [Rect(units(-1), 0, units(1), units(0.26)), Rect(units(-1), units(6), units(1), units(6.26))]
    router = fp._Router(Script("t"), (units(-20), units(20)), 0, units(20))
    inside = router.route("A", [(bus, (bus.x1, bus.x2), [], room) for bus in buses])
    assert units(-1) <= inside.risers[0].cx <= units(1)

    router = fp._Router(Script("t"), (units(-20), units(20)), 0, units(20))
    router.tracks.add_riser("B", Rect(units(-1.5), units(-1), units(1.5), units(8)))
    grown = router.route("A", [(bus, (bus.x1, bus.x2), [], room) for bus in buses])
    assert abs(grown.risers[0].cx) > units(1.5) + fp.METAL_SPACING
    with pytest.raises(LayoutError, match=r"net A: no free metal3 spine"):
        router.route("A", [(bus, (bus.x1, bus.x2)) for bus in buses])


class Painted:
    def __init__(self):
        self.shapes = []

    def paint(self, layer, rect):
        self.shapes.append((layer, rect))


def well(x1, y1, x2, y2):
    return Rect(units(x1), units(y1), units(x2), units(y2))


# corner distance sqrt(0.8^2 + 0.98^2) = 1.265 um, under the 1.27 um rule, lower left and upper
# right, then upper left and lower right
CORNER_PAIRS = [(well(0, 0, 5, 5), well(5.8, 5.98, 10, 10)), (well(0, 5.98, 5, 10), well(5.8, 0, 10, 5))]


@pytest.mark.parametrize("pair", CORNER_PAIRS)
@pytest.mark.parametrize("swap", [False, True])
def test_wells_corner_to_corner_just_inside_the_spacing_are_bridged(pair, swap):
    script = Painted()
    fp._join_wells(script, list(pair[::-1] if swap else pair))
    assert len(script.shapes) == 1
    layer, bridge = script.shapes[0]
    assert layer == "nwell"
    assert bridge.x1 < units(5) and bridge.x2 > units(5.8) and bridge.y1 < units(5) and bridge.y2 > units(5.98)


@pytest.mark.parametrize("swap", [False, True])
def test_wells_corner_to_corner_just_past_the_spacing_are_left_apart(swap):
    # sqrt(0.8^2 + 0.99^2) = 1.273 um
    wells = [well(0, 0, 5, 5), well(5.8, 5.99, 10, 10)]
    script = Painted()
    fp._join_wells(script, wells[::-1] if swap else wells)
    assert script.shapes == []


def test_a_corner_bridge_over_a_tap_ring_is_refused():
    wells = [well(0, 0, 5, 5), well(5.8, 5.9, 10, 10)]
    tap = well(5.2, 1, 9, 5.5)
    with pytest.raises(LayoutError, match=r"two n-wells meet corner to corner beside a p-tap ring at \(5.40, 5.45\) um"):
        fp._join_wells(Painted(), wells, [tap])


def test_facing_wells_are_joined_over_their_common_span():
    script = Painted()
    fp._join_wells(script, [well(0, 0, 5, 5), well(6, 2, 10, 8)])
    assert script.shapes == [("nwell", well(5, 2, 6, 5))]
