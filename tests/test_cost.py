from pathlib import Path

import pytest

from citadel_flash import cost

CASES = Path(__file__).parent / "cases" / "cost"


def test_accounting_of_a_real_run():
    figures = cost.parse_accounting((CASES / "acct_mirror.txt").read_text())
    assert figures["transient_iterations"] == 898
    assert figures["transient_s"] == pytest.approx(0.0322435)


def test_cost_per_iteration_by_hand():
    figures = cost.parse_accounting((CASES / "acct_mirror.txt").read_text())
    summary = cost.summarise(figures, devices=10)
    # 0.0322435 s over 898 iterations is 35.91 us, or 3.591 us for each of 10 devices
    assert summary["iteration_us"] == pytest.approx(35.906, abs=0.01)
    assert summary["iteration_us_per_device"] == pytest.approx(3.5906, abs=0.001)
    # setup is loading, expansion and parsing: 8.96941 + 0.0769528 + 0.0204841
    assert summary["setup_s"] == pytest.approx(9.0668, abs=0.001)
    # 1000 devices for 2000 iterations at 3.5906 us a device-iteration
    assert cost.project(summary, 1000, 2000) == pytest.approx(7.181, abs=0.01)


def test_truncated_accounting_fails():
    with pytest.raises(cost.CostError, match=r"no line for transient_s"):
        cost.parse_accounting((CASES / "acct_truncated.txt").read_text())


def test_garbled_number_fails():
    with pytest.raises(cost.CostError, match=r"no line for transient_iterations|not a number"):
        cost.parse_accounting((CASES / "acct_garbled.txt").read_text())


def test_zero_iterations_fails():
    with pytest.raises(cost.CostError, match=r"no transient iterations"):
        cost.parse_accounting((CASES / "acct_no_iterations.txt").read_text())


def test_two_analyses_are_refused():
    text = (CASES / "acct_mirror.txt").read_text()
    with pytest.raises(cost.CostError, match=r"one analysis expected"):
        cost.parse_accounting(text + text)


def test_device_count_leaves_out_parasitics():
    netlist = "X0 a b c d sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5\nX1 a b c sky130_fd_pr__res_high_po_0p35 l=3\nCw0 a b 1f\n"
    assert cost.count_devices(netlist) == 2


def test_netlist_without_devices_fails():
    with pytest.raises(cost.CostError, match=r"no sky130 transistor or resistor"):
        cost.count_devices("Cw0 a b 1f\n")


def test_zero_instances_are_refused(capsys):
    assert cost.main([str(CASES / "acct_mirror.txt"), str(CASES / "acct_mirror.txt"), "--instances", "0"]) == 1
    assert "--instances 0" in capsys.readouterr().err
