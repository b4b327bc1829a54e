import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "crossings"

spec = importlib.util.spec_from_file_location("crossings", ROOT / "studies" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

SUPPLY = ["toggles", "track_margin_v", "supply_ua"]


def test_figures_are_read_from_a_run_log():
    figures = crossings.read_figures(CASES / "supply_ok.txt", SUPPLY)
    assert figures == {"toggles": 1.0, "track_margin_v": 0.645, "supply_ua": 240.12}


def test_a_run_that_did_not_toggle_has_no_current():
    assert "supply_ua" not in crossings.read_figures(CASES / "supply_no_toggle.txt", SUPPLY)


@pytest.mark.parametrize("case, message", [
    ("supply_garbled.txt", r"track_margin_v = nan is not a number"),
    ("supply_doubled.txt", r"toggles is printed twice"),
    ("supply_truncated.txt", r"no track_margin_v"),
    ("absent.txt", r"no run log"),
])
def test_bad_run_logs_fail(case, message):
    with pytest.raises(crossings.StudyError, match=message):
        crossings.read_figures(CASES / case, SUPPLY)


@pytest.mark.parametrize("value, low, high, mark", [
    (0.1, 0.1, None, ""), (0.0999, 0.1, None, "miss"),
    (500.0, None, 500, ""), (500.1, None, 500, "miss"),
    (-5.0, -5, 5, ""), (-5.01, -5, 5, "miss"), (5.01, -5, 5, "miss"),
    (None, None, 500, "miss"), (None, None, None, ""), (12.0, None, None, ""),
])
def test_limits_are_judged_on_both_sides(value, low, high, mark):
    assert crossings.judge(value, low, high) == mark


def test_the_table_marks_each_miss_with_its_figure():
    results = {corner: {"toggles": 1.0, "least_toggle_mv": 18.0, "decision_ps": 450.0, "low_margin_v": 0.3,
                        "memory_mv": 1.0, "track_margin_v": 0.4, "supply_ua": 200.0, "latch_lag_ps": 700.0,
                        "gain": 2.0, "bw_ghz": 0.9, "current_ua": 410.0, "end_pull_mv": 4.0,
                        "inner_error_mv": 2.0, "tail_headroom_v": 0.16, "out_drop_min_v": 0.25,
                        "out_drop_max_v": 0.35, "chain_error_mv": 8.0, "eq_min_ps": 500.0}
               for corner, *_ in crossings.CROSSINGS}
    first, second = crossings.CROSSINGS[0][0], crossings.CROSSINGS[1][0]
    results[first]["memory_mv"] = -5.5
    del results[second]["decision_ps"]
    text, misses = crossings.table(results, crossings.figure_limits(crossings.PROJECT_CONFIG))
    assert misses == [f"decision at {second}: none", f"memory at {first}: -5.5"]
    assert "-5.5 (miss)" in text and "none (miss)" in text


def test_the_study_configuration_adds_every_crossing():
    config = tomllib.loads(crossings.config_text())
    assert [corner["name"] for corner in config["corner"]] == [name for name, *_ in crossings.CROSSINGS]
    cold = config["corner"][0]
    assert (cold["process"], cold["vdd"], cold["temp"], cold["res"], cold["cap"]) == ("ss", 1.35, -40, "high", "high")
    assert "res" not in config["corner"][4]
    assert [bench["deck"] for bench in config["bench"]] == ["studies/comparator_least_toggle.spice",
                                                            "studies/comparator_latch_lag.spice"]


ARRAY = ["end_pull_mv", "inner_error_mv", "tail_headroom_v", "out_drop_min_v", "out_drop_max_v"]


def test_array_figures_are_read_and_a_low_tail_is_a_miss():
    figures = crossings.read_figures(CASES / "array_ok.txt", ARRAY)
    assert figures["tail_headroom_v"] == 0.1045 and figures["out_drop_max_v"] == 0.3427
    bounds = crossings.figure_limits(crossings.PROJECT_CONFIG)
    assert crossings.judge(figures["tail_headroom_v"], *bounds["tail_headroom_v"]) == "miss"
    assert crossings.judge(0.15, *bounds["tail_headroom_v"]) == ""
    assert crossings.judge(10.01, *bounds["end_pull_mv"]) == "miss"
    assert crossings.judge(0.1999, *bounds["out_drop_min_v"]) == "miss"
    assert crossings.judge(0.4201, *bounds["out_drop_max_v"]) == "miss"


def test_a_chain_shift_just_past_its_limit_is_a_miss():
    bounds = crossings.figure_limits(crossings.PROJECT_CONFIG)
    assert crossings.judge(12.5, *bounds["chain_error_mv"]) == ""
    assert crossings.judge(12.51, *bounds["chain_error_mv"]) == "miss"
    assert crossings.judge(None, *bounds["eq_min_ps"]) == ""


FIGURE = [("end_pull_mv", "interp_array", "end pull", "mV")]


def test_limits_come_from_rows_that_hold_every_corner_without_mismatch():
    limits = crossings.figure_limits(CASES / "rows_ok.toml", FIGURE)
    assert limits == {"end_pull_mv": (None, 10)}


@pytest.mark.parametrize("case, message", [
    ("rows_disagree.toml", r"rows pull_a and pull_b hold interp_array.end_pull_mv to \(None, 10\) and \(None, 12\)"),
    ("rows_disagree_reversed.toml", r"rows pull_b and pull_a hold interp_array.end_pull_mv to \(None, 12\) and \(None, 10\)"),
    ("rows_garbled.toml", r"not TOML"),
    ("absent.toml", r"no configuration"),
])
def test_bad_row_configurations_fail(case, message):
    with pytest.raises(crossings.StudyError, match=message):
        crossings.figure_limits(CASES / case, FIGURE)


def test_a_figure_without_a_row_is_reported_only():
    assert crossings.figure_limits(CASES / "rows_ok.toml", [("eq_min_ps", "interp_chain", "least EQB", "ps")]) == \
        {"eq_min_ps": (None, None)}
