import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies"))

import interp_linearity as study  # noqa: E402
from interp_linearity import SimulationError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "interp_linearity"


def sine(periods=4, samples=8000, harmonics=()):
    phase = 2 * math.pi * periods * np.arange(samples) / samples
    wave = np.sin(phase)
    for order, ratio in harmonics:
        wave += ratio * np.sin(order * phase + 0.3)
    return wave


# THD

def test_pure_sine_has_no_distortion():
    assert study.thd(sine(), 4) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("order", [2, 3, 5, 10])
def test_one_harmonic_gives_its_ratio(order):
    assert study.thd(sine(harmonics=[(order, 0.03)]), 4) == pytest.approx(0.03, rel=1e-3)


def test_harmonics_add_as_root_sum_of_squares():
    wave = sine(harmonics=[(2, 0.03), (3, 0.04)]) + 0.7
    assert study.thd(wave, 4) == pytest.approx(0.05, rel=1e-3)


def test_harmonic_above_the_count_is_left_out():
    assert study.thd(sine(harmonics=[(11, 0.03)]), 4) == pytest.approx(0.0, abs=1e-12)


def test_too_few_samples_fail():
    with pytest.raises(ValueError, match=r"80 samples cannot resolve 10 harmonics over 4 periods"):
        study.thd(sine(samples=80), 4)


def test_no_fundamental_fails():
    with pytest.raises(ValueError, match=r"no fundamental"):
        study.thd(np.zeros(8000), 4)


# Worst value

@pytest.mark.parametrize("values, expected", [
    ([1.0, -3.0], -3.0),
    ([-3.0, 1.0], -3.0),
    ([3.0, -1.0], 3.0),
    ([-1.0, 3.0], 3.0),
])
def test_worst_keeps_the_sign_of_the_largest(values, expected):
    assert study.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError, match=r"no values"):
        study.worst([])


# Transfer figures

GRID = np.round(np.arange(-500, 501) / 1000, 6)


def test_straight_line_fits_exactly():
    slope, residual = study.line_fit(GRID, 2 * GRID + 0.01, 0.1)
    assert slope == pytest.approx(2.0)
    assert residual == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_fit_residual_keeps_its_sign(sign):
    # A parabola over +-0.1 V leaves its largest residual at the ends, twice the one at zero.
    slope, residual = study.line_fit(GRID, sign * GRID ** 2, 0.1)
    inside = GRID[np.abs(GRID) <= 0.1 + 1e-12]
    assert slope == pytest.approx(0.0, abs=1e-12)
    assert residual == pytest.approx(sign * (0.01 - np.mean(inside ** 2)))


def test_fit_needs_three_points():
    with pytest.raises(SimulationError, match=r"fewer than three points within \+-0.0005 V"):
        study.line_fit(GRID, GRID, 0.0005)


def test_gains_of_a_cubic():
    outputs = 2 * GRID - GRID ** 3
    assert study.small_signal_gain(GRID, outputs) == pytest.approx(2.0, abs=1e-6)
    assert study.chord_gain(GRID, outputs, 0.2) == pytest.approx(2 - 0.04)


def test_chord_beyond_the_sweep_fails():
    with pytest.raises(SimulationError, match=r"does not reach \+-0.6 V"):
        study.chord_gain(GRID, GRID, 0.6)


def test_sweep_without_zero_fails():
    inputs = GRID + 0.0005
    with pytest.raises(SimulationError, match=r"no point at zero"):
        study.small_signal_gain(inputs, inputs)


@pytest.mark.parametrize("inputs, message", [
    (GRID[::-1], r"does not rise"),
    (np.concatenate([GRID[:10], GRID[11:]]), r"not even"),
    (GRID[101:-101], r"short of \+-0.4 V"),
])
def test_bad_sweeps_fail(inputs, message):
    with pytest.raises(SimulationError, match=message):
        study.check_sweep(inputs, 0.4)


def test_linear_stage_share_has_no_chord_error():
    errors = study.stage_chord_errors(GRID, 2 * GRID - GRID ** 3, 2.1 * GRID - GRID ** 3)
    assert all(error == pytest.approx(0.0, abs=1e-9) for error in errors.values())


# ngspice output files

def test_transfer_file_is_read():
    table = study.read_table(CASES / "transfer.txt", ("v-sweep", "vout"))
    assert table.shape == (5, 2)
    assert table[3, 1] == pytest.approx(0.199)


def test_operating_point_file_is_read():
    table = study.read_table(CASES / "op.txt", study.OPERATING_POINT)
    assert table[0, 1] == pytest.approx(379.717, abs=1e-3)
    assert table[0, 4] == pytest.approx(0.551, abs=1e-3)


@pytest.mark.parametrize("case, message", [
    ("absent.txt", r"absent.txt: missing, the run wrote no output"),
    ("empty.txt", r"empty.txt: empty"),
    ("header_only.txt", r"header_only.txt: no data rows"),
    ("wrong_header.txt", r"wrong_header.txt: header 'time vout', expected 'v-sweep vout'"),
    ("garbled_field.txt", r"garbled_field.txt line 3: .* is not a row of numbers"),
    ("short_row.txt", r"short_row.txt line 3: 1 fields, expected 2"),
    ("not_finite.txt", r"not_finite.txt line 3: .* is not finite"),
])
def test_unreadable_outputs_fail(case, message):
    with pytest.raises(SimulationError, match=message):
        study.read_table(CASES / case, ("v-sweep", "vout"))


def sine_table(samples=study.SAMPLES + 1, start=100e-9):
    times = start + np.arange(samples) * study.STEP_PS * 1e-12
    return np.column_stack([times, np.sin(2 * math.pi * study.FREQUENCY * times)])


def test_sine_run_gives_the_analysed_periods():
    samples = study.sine_samples(sine_table())
    assert len(samples) == study.SAMPLES
    assert study.thd(samples, study.PERIODS) == pytest.approx(0.0, abs=1e-9)


def test_short_sine_run_fails():
    with pytest.raises(SimulationError, match=r"has 100 samples, expected at least 8001"):
        study.sine_samples(sine_table(samples=100))


def test_late_sine_run_fails():
    with pytest.raises(SimulationError, match=r"starts at 2e-07 s"):
        study.sine_samples(sine_table(start=200e-9))


def test_uneven_sine_run_fails():
    table = sine_table()
    table[50, 0] += 10e-12
    with pytest.raises(SimulationError, match=r"even time step"):
        study.sine_samples(table)


# Whole measurement on written runs

def write_runs(workdir, amplitudes, gain, cubic):
    dc = workdir / study.folder_name("interp_amp", "tt", "dc", 0)
    dc.mkdir(parents=True)
    (dc / "op.txt").write_text(" vdd tail_ua out_cm source_v bias_v\n 1.5 380.0 1.16 0.22 0.55\n")
    rows = "".join(f" {x:.6f} {gain * x - cubic * x ** 3:.12e}\n" for x in GRID)
    (dc / "transfer.txt").write_text(" v-sweep vout\n" + rows)
    for amplitude in amplitudes:
        folder = workdir / study.folder_name("interp_amp", "tt", "sine", amplitude)
        folder.mkdir()
        table = sine_table()
        inputs = amplitude / 1000 * table[:, 1]
        rows = "".join(f" {time:.10e} {gain * x - cubic * x ** 3:.12e}\n" for time, x in zip(table[:, 0], inputs))
        (folder / "sine.txt").write_text(" time vout\n" + rows)


def test_measure_finds_the_third_harmonic_of_a_cubic(tmp_path):
    write_runs(tmp_path, study.AMPLITUDES_MV, gain=2.0, cubic=1.0)
    figures = study.measure(tmp_path, "interp_amp", "tt")

    assert figures["gain"] == pytest.approx(2.0, abs=1e-6)
    for amplitude in study.AMPLITUDES_MV:
        peak = amplitude / 1000
        third = peak ** 3 / 4
        assert figures["thd"][amplitude] == pytest.approx(third / (2 * peak - 3 * third), rel=1e-3)
        assert figures["chord"][amplitude] == pytest.approx(-peak ** 2 / 2, rel=1e-3)


def test_measure_names_the_missing_sine_run(tmp_path):
    write_runs(tmp_path, study.AMPLITUDES_MV[:-1], gain=2.0, cubic=1.0)
    with pytest.raises(SimulationError, match=r"interp_amp_tt_sine400/sine.txt: missing"):
        study.measure(tmp_path, "interp_amp", "tt")


# Decks and command

def test_deck_fills_every_placeholder():
    text = study.deck("plain_amp", "ss_1v35_hot", study.SINE_ANALYSIS, 200, "/kit")
    assert "@" not in text
    assert "/kit/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice" in text
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "VDD VDD 0 1.35" in text and ".temp 85" in text
    assert "SIN(0 200m 10meg)" in text
    assert "XDUT INP INN REFP REFN OUTP OUTN VBA VDD 0 plain_amp" in text
    assert "set num_threads=1" in text
    assert "tran 50p 500n 100n 50p" in text


def test_gain_mismatch_is_plain_over_interp():
    results = {("interp_amp", "tt"): {"gain": 2.0}, ("plain_amp", "tt"): {"gain": 2.03}}
    assert study.gain_mismatch(results) == pytest.approx(0.015)


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert study.main(["--workdir", str(tmp_path / "work")]) == 1
    assert "no sky130A continuous models" in capsys.readouterr().err


def test_error_line_fails_a_run_that_exits_cleanly(tmp_path, monkeypatch):
    # ngspice exits 0 in batch mode after errors in its control block.
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Error: no such vector vout'\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    with pytest.raises(SimulationError, match=r"ngspice exit 0, Error: no such vector vout"):
        study.run(tmp_path / "run", "* deck\n.end\n")


def test_flat_sine_run_is_named(tmp_path):
    write_runs(tmp_path, study.AMPLITUDES_MV, gain=2.0, cubic=1.0)
    sine = tmp_path / study.folder_name("interp_amp", "tt", "sine", 50) / "sine.txt"
    times = sine_table()[:, 0]
    sine.write_text(" time vout\n" + "".join(f" {time:.10e} 0.0\n" for time in times))
    with pytest.raises(SimulationError, match=r"interp_amp_tt_sine50/sine.txt: the samples have no fundamental"):
        study.measure(tmp_path, "interp_amp", "tt")
