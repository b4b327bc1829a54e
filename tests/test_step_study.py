import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies"))

import step_study  # noqa: E402
from citadel_flash.cost import CostError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "step_study"


def test_trip_point_is_read_in_volts():
    assert step_study.trip_point((CASES / "run.txt").read_text()) == pytest.approx(0.0114375)


@pytest.mark.parametrize("case, message", [
    ("two_offsets.txt", r"2 offset_mv lines"),
    ("garbled.txt", r"offset_mv = 'eleven', not a number"),
])
def test_unreadable_run_logs_fail(case, message):
    with pytest.raises(CostError, match=message):
        step_study.trip_point((CASES / case).read_text())


def test_decision_deck_replaces_the_search_and_keeps_the_rest():
    deck = step_study.decision_deck((CASES / "run.sp").read_text(), 0.0114375, 20)
    assert "tran 10p 3.9n" not in deck
    assert "tran 1p 3.9n 0 20p" in deck
    assert "let trial = 0.0114375 + 0.002" in deck
    assert deck.index(".param vcm") < deck.index(".control") < deck.index(".param vdd=1.35")


def test_deck_without_a_control_block_fails():
    with pytest.raises(CostError, match=r"exactly one control block"):
        step_study.decision_deck("* deck\n.end\n", 0.0, 5)
