import json

import pytest

from citadel_flash import intent
from citadel_flash.intent import Device, IntentError, check_cell
from synthetic_cell import pair_units, tgate_units, write_pair, write_tgate


def problems_of(gds):
    problems, _ = check_cell(gds)
    return problems


def test_clean_pair_passes(tmp_path):
    assert problems_of(write_pair(tmp_path)) == []


# centroids

def device(x, area=1.0, y=0.0):
    return Device("mos", x, y, area, "G", ("D", "S"))


def test_centroid_by_hand():
    # A at x 0 and 3 um with areas 1 and 2 um2: (0 x 1 + 3 x 2) / 3 = 2 um; y is area-weighted the same way
    assert intent.centroid([device(0.0, 1.0, 1.0), device(3.0, 2.0, 4.0)]) == pytest.approx((2.0, 3.0))


def test_centroid_of_abba_by_hand(tmp_path):
    # D A B B A D at a 1 um pitch, gates at x = 0.3 + index: A at 1.3 and 4.3, B at 2.3 and 3.3, both 2.8
    geometry = intent.Geometry(write_pair(tmp_path))
    primitive = json.loads((tmp_path / "synthetic.intent.json").read_text())["primitives"][0]
    groups, dummies, problems = intent.classify(primitive, geometry.devices, "mos")
    assert problems == [] and len(dummies) == 2
    assert intent.centroid(groups["MA"]) == pytest.approx((2.8, 0.5))
    assert intent.centroid(groups["MB"]) == pytest.approx((2.8, 0.5))
    assert intent.pitches(geometry.devices) == pytest.approx((1.0, 0.0))


@pytest.mark.parametrize("shift", [0.012, -0.012])
def test_centroid_just_past_one_grid_step_fails(tmp_path, shift):
    # one B unit moved 12 nm moves B's centroid 6 nm, one nanometre past the 5 nm grid step
    problems = problems_of(write_pair(tmp_path, shifts={2: shift}))
    assert len(problems) == 1 and "centroid of MB" in problems[0]


@pytest.mark.parametrize("shift", [0.010, -0.010])
def test_centroid_one_grid_step_apart_passes(tmp_path, shift):
    assert problems_of(write_pair(tmp_path, shifts={2: shift})) == []


def test_swapped_finger_fails(tmp_path):
    problems = problems_of(write_pair(tmp_path, pattern="BABA"))
    assert any("centroid of MB lies -1.0000 um across" in line for line in problems)


def test_claimed_offset_is_read_in_measured_pitches(tmp_path):
    gds = write_pair(tmp_path, pattern="BABA")
    path = tmp_path / "synthetic.intent.json"
    claim = json.loads(path.read_text())
    claim["primitives"][0]["centroid_offset"]["MB"] = [-1.0, 0.0]
    path.write_text(json.dumps(claim))
    assert problems_of(gds) == []


# dummies

def test_row_without_end_dummy_fails(tmp_path):
    units = pair_units()[1:]
    problems = problems_of(write_pair(tmp_path, unit_nets=units))
    assert any("row 0 ends on the left" in line for line in problems)


def test_dummy_off_the_rail_fails(tmp_path):
    units = pair_units()
    units[-1] = ("VSS", "VSS", "TAIL")
    problems = problems_of(write_pair(tmp_path, unit_nets=units))
    assert any("belongs to no group" in line for line in problems)


def test_floating_dummy_gate_cannot_be_named(tmp_path):
    units = pair_units()
    units[0] = (None, "VSS", "VSS")
    problems = problems_of(write_pair(tmp_path, unit_nets=units))
    assert any("cannot be named" in line for line in problems)


def test_group_missing_from_layout_fails(tmp_path):
    units = pair_units("AAAA")
    problems = problems_of(write_pair(tmp_path, unit_nets=units))
    assert any("group MB has no device" in line for line in problems)


# guard ring

def test_ring_with_a_one_grid_step_gap_fails(tmp_path):
    problems = problems_of(write_pair(tmp_path, slit=0.005))
    assert problems == ["synthetic: pair: no closed guard ring of tap is one loop around all of its devices"]


def test_missing_ring_fails(tmp_path):
    problems = problems_of(write_pair(tmp_path, ring=False))
    assert any("no closed guard ring" in line for line in problems)


def test_contact_gap_of_one_um_passes(tmp_path):
    assert problems_of(write_pair(tmp_path, left_contacts=[-0.5, 0.67, 1.18, 1.69])) == []


def test_contact_gap_just_past_one_um_fails(tmp_path):
    problems = problems_of(write_pair(tmp_path, left_contacts=[-0.5, 0.675, 1.18, 1.69]))
    assert problems == ["synthetic: pair: the left side of its guard ring has 1.005 um without a tap contact "
                        "(at most 1.0 um)"]


@pytest.mark.parametrize("intervals", [[(0, 2), (3, 4), (9, 10)], [(9, 10), (3, 4), (0, 2)]])
def test_longest_gap_in_either_order(intervals):
    assert intent._gaps(intervals, 0, 10) == 5


def test_gap_at_the_ends():
    assert intent._gaps([(4, 5)], 0, 12) == 7
    assert intent._gaps([(7, 8)], 0, 12) == 7


# rows and pitches

@pytest.mark.parametrize("order", [1, -1])
def test_rows_sort_either_order(order):
    devices = [device(x, y=y) for x, y in ((2.0, 5.0), (1.0, 5.0), (0.0, 0.0), (3.0, 0.0))][::order]
    rows = intent.rows_of(devices)
    assert [[unit.x for unit in row] for row in rows] == [[0.0, 3.0], [1.0, 2.0]]


# transmission gate

def test_half_size_dummies_pass(tmp_path):
    assert problems_of(write_tgate(tmp_path, tgate_units())) == []


def test_dummy_just_past_half_size_fails(tmp_path):
    # the last dummy drawn 1.008 um wide: (1 + 1.008) / 4 = 0.502 of the switch, past 0.5 by 0.002
    problems = problems_of(write_tgate(tmp_path, tgate_units(), widths={7: 1.008}))
    assert problems == ["synthetic: tgate_nmos: MNDO has 0.502 of the gate area of MN, where 0.5 is claimed"]


def test_dummy_within_a_thousandth_of_half_size_passes(tmp_path):
    assert problems_of(write_tgate(tmp_path, tgate_units(), widths={7: 1.002})) == []


def test_dummy_of_a_quarter_fails(tmp_path):
    problems = problems_of(write_tgate(tmp_path, tgate_units(output_dummies=1), claimed=(4, 2, 1)))
    assert problems == ["synthetic: tgate_nmos: MNDO has 0.250 of the gate area of MN, where 0.5 is claimed"]


# inputs

def test_missing_gds_fails(tmp_path):
    write_pair(tmp_path)
    (tmp_path / "synthetic.gds").unlink()
    with pytest.raises(IntentError, match="no such GDS file"):
        check_cell(tmp_path / "synthetic.gds")


def test_garbled_gds_fails(tmp_path):
    write_pair(tmp_path)
    (tmp_path / "synthetic.gds").write_bytes(b"not a stream file\n" * 4)
    with pytest.raises(IntentError, match="not a readable GDS file"):
        check_cell(tmp_path / "synthetic.gds")


def test_missing_intent_fails(tmp_path):
    gds = write_pair(tmp_path)
    (tmp_path / "synthetic.intent.json").unlink()
    with pytest.raises(IntentError, match="no such intent file"):
        check_cell(gds)


def test_garbled_intent_fails(tmp_path):
    gds = write_pair(tmp_path)
    (tmp_path / "synthetic.intent.json").write_text('{"cell": "synthetic", "primitives": [')
    with pytest.raises(IntentError, match="not valid JSON"):
        check_cell(gds)


@pytest.mark.parametrize("edit, message", [
    (lambda claim: claim["primitives"][0]["groups"].update(MB=0), "group MB of pair is empty"),
    (lambda claim: claim["primitives"][0].pop("rail"), "lacks rail"),
    (lambda claim: claim["primitives"][0].update(box_um=[1, 2, 0, 3]), "garbled box_um"),
    (lambda claim: claim["primitives"][0]["nets"].pop("MB"), "group MB of pair has no nets"),
    (lambda claim: claim.update(primitives=[]), "list of primitives is empty"),
    (lambda claim: claim.update(cell="other"), "intent of cell 'other'"),
])
def test_incomplete_intent_fails(tmp_path, edit, message):
    gds = write_pair(tmp_path)
    path = tmp_path / "synthetic.intent.json"
    claim = json.loads(path.read_text())
    edit(claim)
    path.write_text(json.dumps(claim))
    with pytest.raises(IntentError, match=message):
        check_cell(gds)


def test_empty_box_fails(tmp_path):
    gds = write_pair(tmp_path)
    path = tmp_path / "synthetic.intent.json"
    claim = json.loads(path.read_text())
    claim["primitives"][0]["box_um"] = [50.0, 50.0, 60.0, 60.0]
    path.write_text(json.dumps(claim))
    assert any("no device lies in its box" in line for line in problems_of(gds))


def test_main_reports_and_fails(tmp_path, capsys):
    good = write_pair(tmp_path)
    assert intent.main([str(good)]) == 0
    assert intent.main([str(good), str(tmp_path / "absent.gds")]) == 1
    out = capsys.readouterr().out
    assert "intent: FAIL" in out and "1 of 2 cells keep their matching intent" in out
