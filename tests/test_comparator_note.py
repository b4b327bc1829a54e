from pathlib import Path

from citadel_flash import comparator_note, netlist

CASES = Path(__file__).parent / "cases" / "comparator_note"


def figures():
    return dict(comparator_note.rows(netlist.cell(CASES / "comparator.spice", "comparator")))


def test_pair_sigma_by_hand():
    # 6.9 / sqrt(8 * 0.3) = 4.454
    assert figures()["preamplifier pair sigma, 8/0.3 um a side"] == "4.45 mV"


def test_regeneration_time_by_hand():
    # tau0 = 7.2 kohm * 60 fF = 432 ps, A = 7.2; 432 / 6.2 * ln(0.7 / (2 mV * 2.86)) = 334.9 ps
    assert figures()["regeneration time, equation 13"] == "335 ps"


def test_missing_cross_pair_fails(capsys):
    assert comparator_note.main([str(CASES / "no_cross_pair.spice")]) == 1
    assert "has no device MLX1" in capsys.readouterr().err


def test_missing_netlist_fails(capsys):
    assert comparator_note.main([str(CASES / "absent.spice")]) == 1
    assert "does not exist" in capsys.readouterr().err
