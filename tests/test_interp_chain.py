"""The interp_chain bench's search and scan, run by ngspice on stand-ins whose thresholds are set."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "interp_chain"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def bench_control():
    """The deck's code block from the testbench, as xschem writes it into the netlist."""
    text = (ROOT / "xschem" / "tb_interp_chain.sch").read_text()
    match = re.search(r'C \{code_shown\.sym\}.*?value="(.*?)"\}\s*$', text, re.S)
    assert match, "tb_interp_chain.sch has no code block"
    return re.sub(r"\\(.)", r"\1", match.group(1))


def run(tmp_path, case, base=0.05, after_low=0.0, after_high=0.0, growth=0.0):
    """Figures and messages of one run; shifts in volts, growth in volts a second of EQB width."""
    deck = tmp_path / "deck.sp"
    deck.write_text((CASES / case).read_text()
                    + f".param vdd=1.5 base={base} after_low={after_low} after_high={after_high} growth={growth}\n"
                    + bench_control() + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-400:] + result.stderr[-400:]
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("Error")]
    assert not errors, errors
    figures = {}
    for line in result.stdout.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures, result.stdout


def test_thresholds_are_found_against_the_static_one(tmp_path):
    figures, _ = run(tmp_path, "reader.spice", base=0.052, after_low=0.008, after_high=-0.005)
    assert figures["static_offset_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["shift_after_low_mv"] == pytest.approx(8.0, abs=0.01)
    assert figures["shift_after_high_mv"] == pytest.approx(-5.0, abs=0.01)
    assert figures["chain_error_mv"] == pytest.approx(8.0, abs=0.01)


@pytest.mark.parametrize("after_low, after_high", [(0.009, -0.004), (0.004, -0.009)])
def test_chain_error_is_the_larger_shift_of_either_sign(tmp_path, after_low, after_high):
    figures, _ = run(tmp_path, "reader.spice", after_low=after_low, after_high=after_high)
    assert figures["chain_error_mv"] == pytest.approx(9.0, abs=0.01)


def test_a_shift_just_past_the_limit_leaves_no_eq_width(tmp_path):
    figures, text = run(tmp_path, "reader.spice", after_low=0.0126, after_high=-0.002)
    assert figures["chain_error_mv"] == pytest.approx(12.6, abs=0.01)
    assert "eq_min_ps" not in figures
    assert "no EQB width from 300 to 900 ps keeps the chain within 12.5 mV" in text


def test_a_shift_just_inside_the_limit_holds_every_width(tmp_path):
    figures, _ = run(tmp_path, "reader.spice", after_low=0.0124, after_high=-0.0124)
    assert figures["chain_error_mv"] == pytest.approx(12.4, abs=0.01)
    assert figures["eq_min_ps"] == 300


@pytest.mark.parametrize("after_low, after_high", [(0.014, -0.0135), (0.0135, -0.014)])
def test_the_scan_stops_at_the_first_width_within_the_limit(tmp_path, after_low, after_high):
    # 14 mV at 300 ps, 1 mV less for every 100 ps wider: 13 mV at 400 ps, 12 mV at 500 ps
    figures, _ = run(tmp_path, "reader.spice", after_low=after_low, after_high=after_high, growth=-1e7)
    assert figures["chain_error_mv"] == pytest.approx(14.0, abs=0.01)
    assert figures["eq_min_ps"] == 500


def test_a_threshold_beyond_full_scale_gives_no_figure(tmp_path):
    figures, text = run(tmp_path, "reader.spice", after_low=0.5, after_high=-0.002)
    assert "shift_after_low_mv" not in figures and "chain_error_mv" not in figures
    assert figures["shift_after_high_mv"] == pytest.approx(-2.0, abs=0.01)
    assert "no threshold after the -400 mV step: L1 - L2 keeps one sign across the full-scale range" in text


def test_a_latch_that_never_changes_sign_gives_no_figure(tmp_path):
    figures, text = run(tmp_path, "flat.spice")
    assert figures == {}
    assert "no static threshold: L1 - L2 keeps one sign across the full-scale range" in text
