from pathlib import Path

import numpy as np
import pytest

from citadel_flash import thresholds

CASES = Path(__file__).parent / "cases" / "thresholds"

# qsE_c01_c08_c15.txt is a run of ours (static bench at tt, 1.5 V, 27 C) cut down to v(vd) and
# the latch differentials of comparators 1, 8 and 15
REAL_RUN = CASES / "qsE_c01_c08_c15.txt"

# sweep and trace in mV, crossing at 2.5 mV on the way up and at 0.5 mV on the way down
UP_THEN_DOWN = ([0, 1, 2, 3, 4, 4, 3, 2, 1, 0], [-2.5, -1.5, -0.5, 0.5, 1.5, 3.5, 2.5, 1.5, 0.5, -0.5])
DOWN_THEN_UP = ([4, 3, 2, 1, 0, 0, 1, 2, 3, 4], [3.5, 2.5, 1.5, 0.5, -0.5, -2.5, -1.5, -0.5, 0.5, 1.5])


def single(sweep, trace, **options):
    return thresholds.find_thresholds(np.array(sweep), np.array(trace)[:, None], ["c01"], **options)[0]


def single_mv(sweep_trace, **options):
    sweep, trace = sweep_trace
    return single(np.array(sweep) * 1e-3, np.array(trace) * 1e-3, **options)


# Crossings

def test_crossing_in_closed_form():
    result = single([0.0, 0.004], [-1.0, 3.0])
    # 0 V + (0 - (-1)) x (0.004 - 0) V / (3 - (-1)) = 0.001 V
    assert result.up == pytest.approx(1.0e-3)
    assert (result.down, result.threshold, result.lag) == (None, pytest.approx(1.0e-3), 0.0)


@pytest.mark.parametrize("trace, expected", [
    ([-3.0, -2.0, -1.0, 0.0], 3e-3),
    ([-1.0, 0.0, 1.0, 2.0], 1e-3),
    ([0.0, 1.0, 2.0, 3.0], 0.0),
])
def test_exact_zero_counts_once(trace, expected):
    assert single([0.0, 1e-3, 2e-3, 3e-3], trace).threshold == pytest.approx(expected)


def test_crossing_beyond_the_sweep_fails():
    with pytest.raises(thresholds.ThresholdError, match=r"c01: no zero crossing on the rising segment "
                                                        r"\(0\.000 mV to 3\.000 mV\)"):
        single([0.0, 1e-3, 2e-3, 3e-3], [-4.0, -3.0, -2.0, -1.0])


@pytest.mark.parametrize("sweep_trace", [UP_THEN_DOWN, DOWN_THEN_UP], ids=["up_down", "down_up"])
def test_sweep_order_gives_same_threshold_and_lag(sweep_trace):
    result = single_mv(sweep_trace)
    # (2.5 + 0.5) / 2 = 1.5 mV, and (2.5 - 0.5) / 2 = 1.0 mV
    assert (result.up, result.down) == (pytest.approx(2.5e-3), pytest.approx(0.5e-3))
    assert result.threshold == pytest.approx(1.5e-3)
    assert result.lag == pytest.approx(1.0e-3)


@pytest.mark.parametrize("sweep, trace, segment", [
    ([0.0, 1e-3, 2e-3], [1.0, 0.5, -0.5], "rising"),
    ([2e-3, 1e-3, 0.0], [-0.5, 0.5, 1.0], "falling"),
])
def test_wrong_sense_fails(sweep, trace, segment):
    with pytest.raises(thresholds.ThresholdError, match=rf"c01: the trace falls as the input rises .* {segment} "
                                                        r"segment\), so its outputs are swapped"):
        single(sweep, trace)


def test_two_crossings_on_one_segment_fail():
    with pytest.raises(thresholds.ThresholdError, match=r"c01: 2 zero crossings on the rising segment"):
        single([0.0, 1e-3, 2e-3, 3e-3], [-1.0, 1.0, 1.0, -1.0])


def test_flat_sweep_fails():
    with pytest.raises(thresholds.ThresholdError, match=r"the sweep is flat"):
        single([1e-3, 1e-3, 1e-3], [-1.0, 0.0, 1.0])


def test_flat_step_inside_a_ramp_keeps_one_segment():
    # the crossing lies between 2 mV (-1) and 3 mV (+1), so at 2.5 mV
    assert single_mv(([0.0, 1.0, 2.0, 2.0, 3.0], [-3.0, -2.0, -1.0, -1.0, 1.0])).threshold == pytest.approx(2.5e-3)


def test_lag_under_the_limit_passes():
    assert single_mv(UP_THEN_DOWN, max_lag=1.001e-3).lag == pytest.approx(1.0e-3)


def test_lag_over_the_limit_fails():
    with pytest.raises(thresholds.ThresholdError, match=r"c01: .* lag by 1\.000 mV, over the 0\.999 mV "
                                                        r"limit, so the ramp was not quasi-static"):
        single_mv(UP_THEN_DOWN, max_lag=0.999e-3)


# Reading wrdata files

def test_clean_file_reads():
    scale, values = thresholds.read_wrdata(CASES / "clean.txt", 2)
    assert scale.tolist() == [0.0, 1e-6, 2e-6]
    assert values.tolist() == [[-4e-3, -1.0], [0.0, 0.0], [4e-3, 1.0]]


@pytest.mark.parametrize("name, message", [
    ("missing.txt", r"missing\.txt: cannot be read \(No such file or directory\)"),
    ("empty.txt", r"empty\.txt: empty"),
    ("short_row.txt", r"short_row\.txt line 2: 3 columns, expected 4"),
    ("not_a_number.txt", r"not_a_number\.txt line 2 column 4: '1\.0e-0x' is not a number"),
    ("not_finite.txt", r"not_finite\.txt line 2 column 4: 'nan' is not finite"),
    ("scales_disagree.txt", r"scales_disagree\.txt line 3: scale columns disagree \(column 1 gives 2\.0e-06, "
                            r"column 3 gives 2\.5e-06\)"),
    ("single_row.txt", r"single_row\.txt: a single row"),
    ("scale_repeats.txt", r"scale_repeats\.txt line 3: scale 1\.0e-06 does not increase past 1\.0e-06 of line 2"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(thresholds.ThresholdError, match=message):
        thresholds.read_wrdata(CASES / name, 2)


# A run of ours

def test_real_run():
    _, values = thresholds.read_wrdata(REAL_RUN, 4)
    results = thresholds.find_thresholds(values[:, 0], values[:, 1:], ["c01", "c08", "c15"])
    # comparator 1 between lines 20 and 21:
    # -0.34360 V + 0.041314615211 x 0.00625 V / (0.13344362991 + 0.041314615211) = -0.3421224 V
    assert results[0].threshold == pytest.approx(-0.3421224, abs=1e-7)
    assert [result.name for result in results] == ["c01", "c08", "c15"]
    assert [result.down for result in results] == [None] * 3


def test_command_line(capsys):
    assert thresholds.main([str(REAL_RUN), "--count", "3"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3
    assert lines[0] == "threshold_c01_mv = -342.122437"


@pytest.mark.parametrize("path, message", [
    (REAL_RUN, "line 1: 8 columns, expected 32"),
    (CASES / "missing.txt", "missing.txt: cannot be read"),
])
def test_command_line_error(capsys, path, message):
    assert thresholds.main([str(path), "--count", "15"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("error: ") and message in error
