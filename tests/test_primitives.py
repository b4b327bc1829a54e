import itertools

import pytest

from citadel_flash.magic import Device, LayoutError, Rect, units
from citadel_flash.primitives import (CurrentMirror, DiffPair, DiffQuad, GuardRing, Member, ResistorArray, Transistors,
                                      symmetric_sequence)


def nfet(name, d="D", g="G", s="S", b="VSS", width=1.0, length=0.3, count=2, model="nfet_01v8_lvt"):
    return Member(name, model, width, length, count, (("d", d), ("g", g), ("s", s), ("b", b)))


def resistor(name, p, n, length=3.0, count=1, model="res_high_po_0p35"):
    return Member(name, model, 0.35, length, count, (("p", p), ("n", n), ("b", "VSS")))


def centroid(sequence, name):
    positions = [index for index, item in enumerate(sequence) if item == name]
    return sum(positions) / len(positions)


# device sizes

def test_pfet_just_under_minimum_length_is_refused():
    with pytest.raises(LayoutError, match=r"L = 0.345 um of pfet_01v8_lvt is under the kit's minimum of 0.35"):
        Device("pfet_01v8_lvt", 0.345, 1.0)


def test_pfet_at_minimum_length_is_accepted():
    assert Device("pfet_01v8_lvt", 0.35, 1.0).is_pfet


def test_nfet_width_under_model_minimum_is_refused():
    with pytest.raises(LayoutError, match=r"W = 0.415 um of nfet_01v8_lvt is under the kit's minimum of 0.42"):
        Device("nfet_01v8_lvt", 0.15, 0.415)


def test_nfet_length_under_minimum_is_refused():
    with pytest.raises(LayoutError, match=r"L = 0.145 um"):
        Device("nfet_01v8_lvt", 0.145, 1.0)


@pytest.mark.parametrize("value", [0, -1.0])
def test_zero_or_negative_width_is_refused(value):
    with pytest.raises(LayoutError, match=r"W must be positive"):
        Device("nfet_01v8_lvt", 0.3, value)


@pytest.mark.parametrize("value", [0, -0.3])
def test_zero_or_negative_length_is_refused(value):
    with pytest.raises(LayoutError, match=r"L must be positive"):
        Device("nfet_01v8_lvt", value, 1.0)


def test_size_off_grid_is_refused():
    with pytest.raises(LayoutError, match=r"W = 1.0025 um is off the 5 nm grid"):
        Device("nfet_01v8_lvt", 0.3, 1.0025)


def test_text_size_is_refused():
    with pytest.raises(LayoutError, match=r"W must be a number"):
        Device("nfet_01v8_lvt", 0.3, "1u")


def test_unknown_model_is_refused():
    with pytest.raises(LayoutError, match=r"model 'nokit_nfet' is not one this library draws"):
        Device("nokit_nfet", 0.3, 1.0)


def test_resistor_length_limits():
    Device("res_high_po_0p35", 0.55)
    with pytest.raises(LayoutError, match=r"L = 0.545 um of res_high_po_0p35 is outside 0.55 to 50"):
        Device("res_high_po_0p35", 0.545)
    assert Device("res_high_po_5p73", 0.55).model == "res_high_po_5p73"
    with pytest.raises(LayoutError, match=r"outside"):
        Device("res_high_po_0p35", 50.005)


def test_resistor_width_must_match_model():
    with pytest.raises(LayoutError, match=r"W = 0.69 um does not fit res_high_po_0p35"):
        Device("res_high_po_0p35", 2.0, 0.69)


# common centroid

def test_abba_pattern_by_hand():
    assert symmetric_sequence({"A": 2, "B": 2}) == ["A", "B", "B", "A"]


def test_four_unit_pair_centroids_coincide():
    sequence = symmetric_sequence({"A": 4, "B": 4})
    assert sequence == ["A", "B", "A", "B", "B", "A", "B", "A"]
    # positions of A: 0, 2, 5, 7 and of B: 1, 3, 4, 6, both averaging 3.5
    assert centroid(sequence, "A") == 3.5
    assert centroid(sequence, "B") == 3.5


def test_mirror_with_odd_centre_group():
    sequence = symmetric_sequence({"R": 1, "O": 4})
    assert sequence == ["O", "O", "R", "O", "O"]


def test_two_odd_groups_take_the_middle_positions():
    assert symmetric_sequence({"R": 3, "O": 1}) == ["R", "R", "O", "R"]
    assert symmetric_sequence({"A": 3, "B": 3}) == ["A", "B", "A", "B", "B", "A"]


def spread(sequence):
    """Largest distance between two group centroids of a pattern, in unit pitches."""
    centres = [centroid(sequence, name) for name in set(sequence)]
    return max(centres) - min(centres)


@pytest.mark.parametrize("counts", [{"A": 3, "B": 1}, {"A": 1, "B": 3}, {"A": 3, "B": 3}, {"A": 5, "B": 1},
                                    {"A": 1, "B": 1, "C": 2}, {"A": 3, "B": 1, "C": 2}, {"A": 2, "B": 1, "C": 3}])
def test_two_odd_groups_come_as_close_as_any_order_allows(counts):
    units = [name for name, count in counts.items() for _ in range(count)]
    best = min(spread(order) for order in set(itertools.permutations(units)))
    assert spread(symmetric_sequence(counts)) == pytest.approx(best)


def test_one_to_three_mirror_states_its_centroid_offset():
    mirror = CurrentMirror("mirror", nfet("MREF", d="G", g="G", count=3), [nfet("MOUT", g="G", count=1)])
    # dummy, MREF, MREF, MOUT, MREF, dummy: MREF at 1, 2 and 4 (7/3), MOUT at 3, so 2/3 of a pitch apart
    assert mirror.intent()["pattern"] == "AABA"
    offsets = mirror.intent()["centroid_offset"]
    assert offsets["MREF"] == [0, 0]
    assert offsets["MOUT"] == pytest.approx([2 / 3, 0], abs=1e-6)


def test_folded_mirror_with_two_odd_groups_keeps_them_at_the_centre():
    mirror = CurrentMirror("mirror", nfet("MREF", d="G", g="G", count=8),
                           [nfet("MOUT1", g="G", count=7), nfet("MOUT2", g="G", count=9)])
    bottom, top = [[unit.group for unit in row if not unit.dummy] for row in mirror.row().sub_rows()]
    assert len(bottom) == len(top) == 12
    mismatched = [x for x in range(12) if bottom[x] != top[11 - x]]
    assert mismatched == [5]
    assert (bottom[5], top[6]) == ("MOUT1", "MOUT2")
    # 12 slots a row, centre at (5.5, 0.5): MOUT1's extra unit at (5, 0) and MOUT2's at (6, 1)
    offsets = mirror.intent()["centroid_offset"]
    assert offsets["MOUT1"] == pytest.approx([-0.5 / 7, -0.5 / 7], abs=1e-6)
    assert offsets["MOUT2"] == pytest.approx([0.5 / 9, 0.5 / 9], abs=1e-6)


def test_fold_of_an_odd_total_is_refused():
    with pytest.raises(LayoutError, match=r"row: 17 units cannot fold in two sub-rows"):
        symmetric_sequence({"A": 8, "B": 9}, folds=2)


def test_common_centroid_pair_states_no_offset():
    assert DiffPair("pair", nfet("MA", count=4), nfet("MB", count=4)).intent()["centroid_offset"] == {
        "MA": [0, 0], "MB": [0, 0]}


def test_three_odd_groups_are_refused_with_primitive_and_counts():
    with pytest.raises(LayoutError, match=r"CurrentMirror mirror: unit counts MREF m=1, MOUT1 m=3, MOUT2 m=1 "
                                          r"are odd in 3 groups"):
        CurrentMirror("mirror", nfet("MREF", count=1), [nfet("MOUT1", count=3), nfet("MOUT2", count=1)])


def test_zero_unit_group_is_refused():
    with pytest.raises(LayoutError, match=r"group A has 0 units"):
        symmetric_sequence({"A": 0, "B": 2})


def test_diffpair_with_odd_units_is_refused():
    with pytest.raises(LayoutError, match=r"pair: 3 units a side cannot be common-centroid"):
        DiffPair("pair", nfet("MA", count=3), nfet("MB", count=3))


def test_diffpair_with_unequal_sides_is_refused():
    with pytest.raises(LayoutError, match=r"sides have 2 and 4 units"):
        DiffPair("pair", nfet("MA", count=2), nfet("MB", count=4))


def test_diffpair_with_split_source_is_refused():
    with pytest.raises(LayoutError, match=r"sources S1 and S2 differ"):
        DiffPair("pair", nfet("MA", s="S1"), nfet("MB", s="S2"))


def test_diffpair_with_unequal_sizes_is_refused():
    with pytest.raises(LayoutError, match=r"units of one row must share W and L"):
        DiffPair("pair", nfet("MA", width=1.0), nfet("MB", width=2.0))


def test_diffpair_with_pfet_too_short_is_refused():
    with pytest.raises(LayoutError, match=r"under the kit's minimum of 0.35"):
        DiffPair("pair", nfet("MA", model="pfet_01v8_lvt", b="VDD"), nfet("MB", model="pfet_01v8_lvt", b="VDD"))


def test_diffpair_with_zero_dummies_is_refused():
    with pytest.raises(LayoutError, match=r"dummies = 0"):
        DiffPair("pair", nfet("MA"), nfet("MB"), dummies=0)


def test_diffpair_intent():
    intent = DiffPair("pair", nfet("MA", d="OUTN"), nfet("MB", d="OUTP")).intent()
    assert intent["pattern"] == "ABBA"
    assert intent["groups"] == {"MA": 2, "MB": 2}
    assert intent["dummies"] == 1
    assert intent["ring"] == "ptap"
    assert intent["rail"] == "VSS"


def test_pfet_row_gets_an_ntap_ring():
    row = Transistors("switch", [nfet("MP", model="pfet_01v8_lvt", length=0.35, b="VDD", count=1)])
    assert row.intent()["ring"] == "ntap"
    assert row.intent()["rail"] == "VDD"


def test_diffpair_row_has_dummies_at_both_ends():
    rows = DiffPair("pair", nfet("MA"), nfet("MB")).row().sub_rows()
    assert [[unit.dummy for unit in row] for row in rows] == [[True, False, False, False, False, True]]


def test_long_pair_folds_as_abba_over_baab():
    pair = DiffPair("pair", nfet("MA", count=10), nfet("MB", count=10))
    rows = pair.row().sub_rows()
    assert len(rows) == 2
    letters = [[unit.group[-1] for unit in row if not unit.dummy] for row in rows]
    assert letters[1] == letters[0][::-1]
    for group in "AB":
        xs = [index for row in letters for index, letter in enumerate(row) if letter == group]
        assert sum(xs) / len(xs) == (len(letters[0]) - 1) / 2
        assert [row.count(group) for row in letters] == [5, 5]


def test_long_unmatched_row_folds_in_three():
    row = Transistors("tails", [nfet("MT", count=40)]).row()
    # 40 units in three folds of 14, 14 and 12; an unmatched row takes no dummies unless asked
    assert [len(sub) for sub in row.sub_rows()] == [14, 14, 12]
    dummied = Transistors("tails", [nfet("MT", count=40)], dummies=1).row()
    assert [len(sub) for sub in dummied.sub_rows()] == [16, 16, 14]


def test_mirror_must_share_gate():
    with pytest.raises(LayoutError, match=r"mirror devices must share gate and source"):
        CurrentMirror("mirror", nfet("MREF", g="G1"), [nfet("MOUT", g="G2")])


def test_mirror_ratio_by_units():
    intent = CurrentMirror("mirror", nfet("MREF", count=2), [nfet("MOUT", count=4)]).intent()
    assert intent["ratio"] == {"MOUT": 2.0}


def test_mirror_without_output_is_refused():
    with pytest.raises(LayoutError, match=r"at least one output"):
        CurrentMirror("mirror", nfet("MREF"), [])


def test_devices_on_different_bodies_are_refused():
    with pytest.raises(LayoutError, match=r"share one body net"):
        Transistors("row", [nfet("M1", b="VSS"), nfet("M2", b="SUB2")])


def test_resistor_array_refuses_mixed_lengths():
    with pytest.raises(LayoutError, match=r"share model and L"):
        ResistorArray("array", [resistor("R1", "A", "B", length=2), resistor("R2", "B", "C", length=3)], "VSS")


def test_resistor_array_refuses_a_transistor():
    with pytest.raises(LayoutError, match=r"M1 is nfet_01v8_lvt, not a res_high_po unit"):
        ResistorArray("array", [nfet("M1")], "VSS")


def test_resistor_array_has_end_dummies():
    rows = ResistorArray("array", [resistor("R1", "A", "M"), resistor("R2", "M", "B")], "VSS").row().sub_rows()
    assert [[unit.dummy for unit in row] for row in rows] == [[True, False, False, True]]


def test_unknown_ring_kind_is_refused():
    with pytest.raises(LayoutError, match=r"ring kind 'nring' is not one of ptap, ntap"):
        GuardRing("nring")


def test_ring_too_small_is_refused():
    ring = GuardRing("ptap")
    with pytest.raises(LayoutError, match=r"too small"):
        ring.draw(None, Rect(0, 0, units(0.5), units(0.5)))


def test_rect_refuses_inverted_corners():
    with pytest.raises(LayoutError, match=r"inverted"):
        Rect(10, 0, 0, 10)


def test_unmatched_devices_keep_their_order():
    row = Transistors("switches", [nfet("M1", count=1), nfet("M2", count=2)])
    assert row.sequence() == ["M1", "M2", "M2"]


def test_series_resistors_share_a_side_at_their_common_node():
    array = ResistorArray("array", [resistor("R1", "A", "M1"), resistor("R2", "M1", "M2"),
                                    resistor("R3", "M2", "B")], "VSS")
    units = [unit for row in array.row().sub_rows() for unit in row if not unit.dummy]
    assert [unit.nets for unit in units] == [{"top": "A", "bottom": "M1"}, {"top": "M2", "bottom": "M1"},
                                             {"top": "M2", "bottom": "B"}]


def test_mirrored_one_to_three_mirror_claims_the_offset_reversed():
    mirror = CurrentMirror("mirror", nfet("MREF", d="G", g="G", count=3), [nfet("MOUT", g="G", count=1)])
    mirror.mirrored = True
    assert mirror.intent()["centroid_offset"]["MOUT"] == pytest.approx([-2 / 3, 0], abs=1e-6)


def test_intent_names_each_group_nets_and_fingers():
    pair = DiffPair("pair", nfet("MA", g="INP", d="OUTN"), nfet("MB", g="INN", d="OUTP"))
    intent = pair.intent()
    assert intent["nets"]["MA"] == {"d": "OUTN", "g": "INP", "s": "S", "b": "VSS"}
    assert intent["nets"]["MB"]["g"] == "INN"
    assert intent["fingers"] == {"MA": 1, "MB": 1}


def test_claimed_offsets_come_from_the_pattern_not_the_drawn_row(monkeypatch):
    # a drawing fault that swaps two units must not move the claim with it
    pair = DiffPair("pair", nfet("MA", g="INP"), nfet("MB", g="INN"))
    monkeypatch.setattr(DiffPair, "row", lambda self: pytest.fail("the claim read the drawn row"))
    assert pair.intent()["centroid_offset"] == {"MA": [0, 0], "MB": [0, 0]}


def test_degenerated_pair_takes_a_source_each_side():
    pair = DiffPair("pair", nfet("MA", s="SA"), nfet("MB", s="SB"), degenerated=True)
    assert pair.intent()["degenerated"] is True
    with pytest.raises(LayoutError, match=r"sources SA and SB differ; a pair shares its source unless"):
        DiffPair("pair", nfet("MA", s="SA"), nfet("MB", s="SB"))
    with pytest.raises(LayoutError, match=r"a degenerated pair has a source on each side, but both are S"):
        DiffPair("pair", nfet("MA"), nfet("MB"), degenerated=True)


def quad(count=4, **changes):
    nets = {"MA1": ("OUTN", "INP", "SA1"), "MA2": ("OUTP", "REFP", "SA2"),
            "MA3": ("OUTP", "INN", "SA3"), "MA4": ("OUTN", "REFN", "SA4")}
    nets.update(changes)
    members = [nfet(name, d=d, g=g, s=s, count=count) for name, (d, g, s) in nets.items()]
    return DiffQuad("quad", members[:2], members[2:])


def test_quad_puts_all_four_groups_on_one_centroid():
    intent = quad().intent()
    assert len(intent["pattern"]) == 16
    assert all(offset == [0, 0] for offset in intent["centroid_offset"].values())


def test_quad_refuses_unequal_or_odd_counts_and_shared_drains():
    members = [nfet("MA1", d="OUTN", count=4), nfet("MA2", d="OUTP", count=4), nfet("MA3", d="OUTP", count=2),
               nfet("MA4", d="OUTN", count=4)]
    with pytest.raises(LayoutError, match=r"quad: the four devices need equal unit counts, got .*MA3 m=2"):
        DiffQuad("quad", members[:2], members[2:])
    with pytest.raises(LayoutError, match=r"quad: 3 units a device cannot be common-centroid"):
        quad(count=3)
    with pytest.raises(LayoutError, match=r"MA1 and MA2 both drain into OUTN"):
        quad(MA2=("OUTN", "REFP", "SA2"))
    with pytest.raises(LayoutError, match=r"quad: a quad takes two pairs of two devices"):
        DiffQuad("quad", [nfet("MA1")], [nfet("MA3"), nfet("MA4")])


def two_finger(name, d, s, fingers=2):
    return Member(name, "nfet_01v8_lvt", 4.0, 0.3, 4, (("d", d), ("g", "G" + name), ("s", s), ("b", "VSS")), fingers)


def test_two_finger_units_keep_their_drain_between_their_sources():
    from citadel_flash.primitives.row import terminal_net
    quad = DiffQuad("quad", [two_finger("MA1", "OUTN", "SA1"), two_finger("MA2", "OUTP", "SA2")],
                    [two_finger("MA3", "OUTP", "SA3"), two_finger("MA4", "OUTN", "SA4")])
    members = {member.name: member for member in quad.members}
    units = [unit for unit in quad.row().units if not unit.dummy]
    assert len(units) == 16
    for unit in units:
        member = members[unit.group]
        stripes = [terminal_net(unit.nets, f"sd{index}", 2) for index in range(3)]
        assert stripes == [member.net("s"), member.net("d"), member.net("s")], unit.group
    assert quad.intent()["fingers"] == {"MA1": 2, "MA2": 2, "MA3": 2, "MA4": 2}


@pytest.mark.parametrize("fingers", [3, 5])
def test_odd_finger_units_are_refused_in_a_centroid_row(fingers):
    with pytest.raises(LayoutError, match=rf"MA has nf = {fingers}; .* even number of fingers"):
        DiffPair("pair", two_finger("MA", "OUTN", "S", fingers), two_finger("MB", "OUTP", "S", fingers))
