import math
from pathlib import Path

import pytest

from citadel_flash import network

CASES = Path(__file__).parent / "cases" / "network"

GARBLED = ["2", None, float("nan"), float("inf"), True]

REVIEW_END_PULL = {1.0: 23.6, 2.0: 9.8, 3.0: 5.5}
REVIEW_MISSING_DUMMY = {1.0: 61.8, 2.0: 36.6, 3.0: 26.4}


# Design review values

@pytest.mark.parametrize("ratio", REVIEW_END_PULL)
def test_end_pull_matches_review(ratio):
    assert network.end_pull(ratio) == pytest.approx(REVIEW_END_PULL[ratio], abs=0.1)


@pytest.mark.parametrize("ratio", REVIEW_MISSING_DUMMY)
def test_missing_dummy_matches_review(ratio):
    assert network.missing_dummy_shift(ratio) == pytest.approx(REVIEW_MISSING_DUMMY[ratio], abs=0.1)


# Whole network

def test_thresholds_are_mirror_images():
    errors = [threshold.error_mv for threshold in network.thresholds(2.0)]

    assert [threshold.comparator for threshold in network.thresholds(2.0)] == list(range(1, 16))
    assert errors[7] == pytest.approx(0.0, abs=1e-12)
    for low, high in zip(errors, reversed(errors)):
        assert low == pytest.approx(-high, abs=1e-9)


def test_ideal_thresholds_step_by_one_lsb():
    ideals = [threshold.ideal_mv for threshold in network.thresholds(1.0)]
    assert ideals == [(j - 8) * 50.0 for j in range(1, 16)]


def test_end_pull_shrinks_as_ratio_grows():
    pulls = [network.end_pull(ratio) for ratio in (0.5, 1.0, 2.0, 3.0, 10.0)]
    assert all(earlier > later > 0 for earlier, later in zip(pulls, pulls[1:]))


def test_equal_offsets_move_every_threshold_alike():
    # every row of sensitivities sums to one
    plain = network.thresholds(2.0)
    shifted = network.thresholds(2.0, offsets_mv=[3.0] * 10)
    for before, after in zip(plain, shifted):
        assert after.crossing_mv - before.crossing_mv == pytest.approx(3.0, abs=1e-9)


def test_gain_does_not_move_crossings():
    low = network.solve(2.0, gain=1.7, offsets_mv=[1.0, -2.0, 0.5, 0, 0, 0, 0, 0, 0, 4.0])
    high = network.solve(2.0, gain=20.0, offsets_mv=[1.0, -2.0, 0.5, 0, 0, 0, 0, 0, 0, 4.0])

    assert low.crossings_mv == pytest.approx(high.crossings_mv, abs=1e-9)
    assert low.node_gains == pytest.approx([1.7] * 19, rel=1e-12)


def test_dummy_nodes_feed_no_comparator():
    positions = network.node_positions()
    assert positions[0] == -9 and positions[1] == -8 and positions[-1] == 9
    assert len(positions) == 19


# Two amplifiers and one midpoint, in closed form
# Amplifiers at k = -1 and 1 cross at -50 and 50 mV. With r = 2 Ri / R_L, node A (k = -1)
# divides between its own source through R_L and the other one through 2 Ri + R_L:
# w_A = (r + 1) / (r + 2), w_B = 1 / (r + 2). The midpoint takes half of each.

@pytest.mark.parametrize("ratio", [0.1, 1.0, 2.0, 7.5])
def test_midpoint_crosses_halfway(ratio):
    result = network.solve(ratio, amplifiers=(-1, 1))

    assert result.positions == (-1, 0.0, 1)
    assert result.crossings_mv[1] == pytest.approx(0.0, abs=1e-12)
    assert result.sensitivities[1] == pytest.approx([0.5, 0.5], rel=1e-12)


def test_two_amplifier_outputs_by_hand():
    # r = 2: w_A = 3/4, w_B = 1/4, so node A crosses at -37.5 + 12.5 = -25 mV
    result = network.solve(2.0, amplifiers=(-1, 1))

    assert result.crossings_mv == pytest.approx([-25.0, 0.0, 25.0], abs=1e-9)
    assert result.sensitivities[0] == pytest.approx([0.75, 0.25], rel=1e-12)


def test_two_amplifier_offset_by_hand():
    # 10 mV on k = -1 at r = 2: node A 3/4 * (-40) + 1/4 * 50 = -17.5, midpoint (-40 + 50) / 2 = 5,
    # node B 1/4 * (-40) + 3/4 * 50 = 27.5 mV
    result = network.solve(2.0, amplifiers=(-1, 1), offsets_mv=[10.0, 0.0])
    assert result.crossings_mv == pytest.approx([-17.5, 5.0, 27.5], abs=1e-9)


def test_missing_neighbour_by_hand():
    # Without k = 1 nothing loads the chain, so every node follows k = -1
    result = network.solve(2.0, amplifiers=(-1, 1), missing=(1,))

    assert result.crossings_mv == pytest.approx([-50.0, -50.0, -50.0], abs=1e-9)
    assert result.sensitivities[:, 1] == pytest.approx([0.0, 0.0, 0.0], abs=1e-12)


def test_missing_inner_amplifier_by_hand():
    # k = -1, 1, 3 without 1 at r = 2 (Ri = R_L): one chain R_L, four Ri, R_L from -50 to 150 mV.
    # Midpoint 0 sits R_L + Ri = 2 from the -50 mV source out of 6: -50 + 200 / 3 = 16.67 mV.
    # Node 1 sits halfway at 50 mV, and its own offset goes nowhere.
    result = network.solve(2.0, amplifiers=(-1, 1, 3), missing=(1,), offsets_mv=[0.0, 25.0, 0.0])

    assert result.crossings_mv[1] == pytest.approx(50 / 3, abs=1e-9)
    assert result.crossings_mv[2] == pytest.approx(50.0, abs=1e-9)


def test_two_amplifier_averaging_by_hand():
    # midpoint sqrt(2 * 0.25) = 0.7071; node A at r = 2 sqrt(9/16 + 1/16) = 0.7906
    result = network.solve(2.0, amplifiers=(-1, 1))
    factors = [math.sqrt(sum(row**2)) for row in result.sensitivities]
    assert factors == pytest.approx([math.sqrt(10) / 4, math.sqrt(0.5), math.sqrt(10) / 4], rel=1e-12)


# Averaging

def test_averaging_factors_at_ratio_two():
    result = network.averaging(2.0)

    assert result.centre == pytest.approx(0.5374, abs=1e-4)
    assert result.worst == pytest.approx(0.6415, abs=1e-4)
    assert result.worst_comparator == 1


def test_averaging_tie_names_the_lower_comparator():
    factors = network.averaging_factors(2.0)
    assert factors[0] == pytest.approx(factors[14], rel=1e-12)
    assert network.averaging(2.0).worst_comparator == 1


@pytest.mark.parametrize("missing, comparator", [((-9,), 1), ((9,), 15)])
def test_averaging_worst_follows_the_missing_dummy(missing, comparator):
    result = network.averaging(2.0, missing=missing)

    assert result.worst_comparator == comparator
    assert result.worst == pytest.approx(network.averaging_factors(2.0, missing=missing)[comparator - 1])
    assert result.worst > network.averaging(2.0).worst


@pytest.mark.parametrize("values, index", [([1.0, 3.0], 1), ([3.0, 1.0], 0), ([2.0, 2.0], 0),
                                           ([-5.0, -4.0], 1), ([-4.0, -5.0], 0)])
def test_largest_in_both_orders(values, index):
    assert network.largest(values) == (index, values[index])


def test_largest_refuses_no_value():
    with pytest.raises(ValueError, match="at least one value"):
        network.largest([])


# Limits

@pytest.mark.parametrize("value", [0.0, -1e-9])
def test_solve_refuses_non_positive_ratio(value):
    with pytest.raises(ValueError, match=f"ratio must be positive, got {value!r}"):
        network.solve(value)


@pytest.mark.parametrize("value", GARBLED)
def test_solve_refuses_garbled_ratio(value):
    with pytest.raises(ValueError, match="ratio"):
        network.solve(value)


@pytest.mark.parametrize("value", [1e-6, 1e6])
def test_solve_accepts_extreme_ratios(value):
    assert math.isfinite(network.end_pull(value))


@pytest.mark.parametrize("value", [0.0, -2.0, float("nan")])
def test_solve_refuses_bad_gain(value):
    with pytest.raises(ValueError, match="gain"):
        network.solve(2.0, gain=value)


@pytest.mark.parametrize("amplifiers", [(1,), ()])
def test_solve_refuses_fewer_than_two_amplifiers(amplifiers):
    with pytest.raises(ValueError, match="amplifiers must hold at least two"):
        network.solve(2.0, amplifiers=amplifiers)


@pytest.mark.parametrize("amplifiers", [(1, -1), (1, 1), (-1, 1, 1)])
def test_solve_refuses_amplifiers_out_of_order(amplifiers):
    with pytest.raises(ValueError, match="increasing order without repeats"):
        network.solve(2.0, amplifiers=amplifiers)


@pytest.mark.parametrize("amplifiers", [(-1, 1.0), (-1, "1"), (True, 3)])
def test_solve_refuses_garbled_amplifiers(amplifiers):
    with pytest.raises(ValueError, match="amplifiers must be whole numbers"):
        network.solve(2.0, amplifiers=amplifiers)


def test_solve_refuses_amplifiers_that_are_no_sequence():
    with pytest.raises(ValueError, match="amplifiers must be a sequence"):
        network.solve(2.0, amplifiers="-1 1")


@pytest.mark.parametrize("missing", [(11,), (-8,), (-9, 10)])
def test_solve_refuses_missing_amplifier_not_in_set(missing):
    with pytest.raises(ValueError, match=r"missing amplifier -?\d+ is not in the set"):
        network.solve(2.0, missing=missing)


def test_solve_refuses_every_amplifier_missing():
    with pytest.raises(ValueError, match="every amplifier is missing"):
        network.solve(2.0, amplifiers=(-1, 1), missing=(-1, 1))


def test_solve_accepts_all_but_one_missing():
    result = network.solve(2.0, amplifiers=(-1, 1, 3), missing=(-1, 3))
    assert result.crossings_mv == pytest.approx([50.0] * 5, abs=1e-9)


@pytest.mark.parametrize("length", [9, 11, 0])
def test_solve_refuses_offsets_of_wrong_length(length):
    with pytest.raises(ValueError, match=f"offsets_mv has {length} values for 10 amplifiers"):
        network.solve(2.0, offsets_mv=[0.0] * length)


@pytest.mark.parametrize("value", ["1", None, float("nan"), True])
def test_solve_refuses_garbled_offset(value):
    offsets = [0.0] * 10
    offsets[3] = value
    with pytest.raises(ValueError, match="offset of amplifier -3"):
        network.solve(2.0, offsets_mv=offsets)


def test_thresholds_need_every_comparator_node():
    with pytest.raises(ValueError, match="no node at -7 LSB for comparator 1"):
        network.thresholds(2.0, amplifiers=(-1, 1))


def test_thresholds_accept_network_without_dummies():
    # the end comparators then sit at the network's ends, pulled in further
    assert network.end_pull(2.0, amplifiers=tuple(range(-7, 8, 2))) > network.end_pull(2.0)


# Simulated crossings

def test_read_crossings_csv():
    assert network.read_crossings(CASES / "ideal.csv") == tuple((j - 8) * 50.0 for j in range(1, 16))


def test_compare_ideal_against_model():
    # the ideal thresholds differ from the model by the model's own error, reversed
    differences = network.compare(network.read_crossings(CASES / "ideal.csv"), 2.0)
    for difference, threshold in zip(differences, network.thresholds(2.0)):
        assert difference.comparator == threshold.comparator
        assert difference.difference_mv == pytest.approx(-threshold.error_mv, abs=1e-9)


@pytest.mark.parametrize("case, comparator, size", [
    ("low_end_off.txt", 1, 5.0066),
    ("high_end_off.txt", 15, 5.0066),
])
def test_comparison_names_the_largest_difference(case, comparator, size, capsys):
    assert network.main(["--ratio", "2", "--compare", str(CASES / case)]) == 0
    last = capsys.readouterr().out.splitlines()[-1]
    assert last == f"largest difference {size:.2f} mV at comparator {comparator}"


def test_compare_refuses_wrong_count():
    with pytest.raises(ValueError, match="simulated_mv has 14 values, expected 15"):
        network.compare([0.0] * 14, 2.0)


def test_compare_refuses_garbled_value():
    values = [0.0] * 15
    values[4] = "x"
    with pytest.raises(ValueError, match="simulated crossing 5"):
        network.compare(values, 2.0)


@pytest.mark.parametrize("case, message", [
    ("garbled.txt", r"garbled\.txt line 9: 'O\.0' is not a number"),
    ("empty_field.csv", r"empty_field\.csv line 2: empty field between commas"),
    ("not_finite.txt", r"not_finite\.txt line 2: 'nan' is not a finite crossing"),
    ("short.txt", r"short\.txt: 14 crossings, expected 15"),
])
def test_unreadable_crossings_fail(case, message):
    with pytest.raises(network.CrossingsError, match=message):
        network.read_crossings(CASES / case)


def test_missing_crossings_file_fails():
    with pytest.raises(network.CrossingsError, match=r"absent\.txt: cannot be read \(No such file"):
        network.read_crossings(CASES / "absent.txt")


def test_command_line_reports_garbled_file(capsys):
    assert network.main(["--compare", str(CASES / "garbled.txt")]) == 1
    assert "garbled.txt line 9" in capsys.readouterr().err


# Command line

def test_command_line_table(capsys):
    assert network.main([]) == 0
    lines = capsys.readouterr().out.splitlines()

    assert lines[0].split() == ["ratio", "end_pull_mv", "missing_dummy_mv", "averaging_centre",
                                "averaging_worst", "worst_comparator"]
    assert [line.split()[:3] for line in lines[1:]] == [["1", "23.58", "61.76"], ["2", "9.81", "36.60"],
                                                        ["3", "5.50", "26.38"]]


def test_command_line_ratio(capsys):
    assert network.main(["--ratio", "2.5"]) == 0
    assert len(capsys.readouterr().out.splitlines()) == 2


@pytest.mark.parametrize("ratio", ["0", "-1", "inf"])
def test_command_line_refuses_bad_ratio(ratio, capsys):
    assert network.main(["--ratio", ratio]) == 1
    assert "ratio must be" in capsys.readouterr().err


def test_command_line_compare_takes_one_ratio(capsys):
    assert network.main(["--ratio", "1", "2", "--compare", str(CASES / "ideal.csv")]) == 1
    assert "--compare takes one ratio, got 2" in capsys.readouterr().err
