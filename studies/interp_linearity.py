"""Linearity of interp_amp against the plain degenerated amplifier: python3 studies/interp_linearity.py

Runs a DC sweep and a 10 MHz sine at each amplitude for every amplifier and corner, each ngspice run
in its own folder under build/work/interp_linearity, and prints the tables. Outside CI.
"""

import argparse
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "studies" / "interp_linearity.spice"
AMPLIFIER_DECK = ROOT / "studies" / "interp_amps.spice"

# Corners: fet, res and cap model sets, supply, temperature
CORNERS = {
    "tt": ("tt", "nom", "nom", 1.5, 27),
    "ss_1v35_hot": ("ss", "high", "high", 1.35, 85),
    "ff_1v65_cold": ("ff", "low", "low", 1.65, -40),
}
AMPLIFIERS = ("interp_amp", "plain_amp", "pairs_only")
GAIN_MATCH = 0.02

AMPLITUDES_MV = (50, 100, 150, 200, 300, 400)
FIT_SPANS_MV = (50, 100, 200)
SWEEP_MV = 500

# Sine: one settling period, then four analysed
FREQUENCY = 10e6
STEP_PS = 50
SETTLE_PERIODS = 1
PERIODS = 4
SAMPLES = round(PERIODS / FREQUENCY / (STEP_PS * 1e-12))
HARMONICS = 10

DC_ANALYSIS = f"""op
let tail_ua = -i(vdd) * 1e6
let out_cm = (v(outp) + v(outn)) / 2
let source_v = v(xdut.sa1)
let bias_v = v(vba)
wrdata op.txt tail_ua out_cm source_v bias_v
dc vdiff -{SWEEP_MV}m {SWEEP_MV}m 1m
let vout = v(outp) - v(outn)
wrdata transfer.txt vout"""

SINE_START_NS = SETTLE_PERIODS / FREQUENCY * 1e9
SINE_STOP_NS = (SETTLE_PERIODS + PERIODS) / FREQUENCY * 1e9
SINE_ANALYSIS = f"""tran {STEP_PS}p {SINE_STOP_NS:g}n {SINE_START_NS:g}n {STEP_PS}p
let vout = v(outp) - v(outn)
linearize vout
wrdata sine.txt vout"""


OPERATING_POINT = ("vdd", "tail_ua", "out_cm", "source_v", "bias_v")


class SimulationError(RuntimeError):
    """A run that failed, or an output that is missing or cannot be read."""


# Reading ngspice output

def read_table(path, columns):
    """The rows of a wrdata file whose header must be exactly columns, as an array."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: missing, the run wrote no output")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path}: empty")
    header = lines[0].split()
    if header != list(columns):
        raise SimulationError(f"{path}: header {' '.join(header)!r}, expected {' '.join(columns)!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(columns):
            raise SimulationError(f"{path} line {number}: {len(fields)} fields, expected {len(columns)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise SimulationError(f"{path} line {number}: {line.strip()!r} is not a row of numbers") from error
        if not all(math.isfinite(value) for value in row):
            raise SimulationError(f"{path} line {number}: {line.strip()!r} is not finite")
        rows.append(row)
    if not rows:
        raise SimulationError(f"{path}: no data rows")
    return np.array(rows)


# Distortion and fit arithmetic

def thd(samples, periods, harmonics=HARMONICS):
    """Harmonics 2 to harmonics over the fundamental, for samples that span exactly periods periods."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) <= 2 * harmonics * periods:
        raise ValueError(f"{samples.size} samples cannot resolve {harmonics} harmonics over {periods} periods")
    spectrum = np.abs(np.fft.rfft(samples))
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise ValueError("the samples have no fundamental")
    distortion = spectrum[[order * periods for order in range(2, harmonics + 1)]]
    return math.sqrt(float(np.sum(distortion ** 2))) / fundamental


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick the worst from")
    return max(values, key=abs)


def check_sweep(inputs, reach):
    """The sweep must rise in even steps and reach at least reach either side of zero."""
    inputs = np.asarray(inputs, dtype=float)
    steps = np.diff(inputs)
    if len(inputs) < 3 or np.any(steps <= 0):
        raise SimulationError("the DC sweep does not rise step by step")
    if np.ptp(steps) > 1e-6 * steps.mean():
        raise SimulationError("the DC sweep steps are not even")
    if inputs[0] > -reach + 1e-9 or inputs[-1] < reach - 1e-9:
        raise SimulationError(f"the DC sweep covers {inputs[0]:g} to {inputs[-1]:g} V, short of +-{reach:g} V")


def small_signal_gain(inputs, outputs):
    """Central difference at zero input."""
    inputs = np.asarray(inputs, dtype=float)
    middle = int(np.argmin(np.abs(inputs)))
    if abs(inputs[middle]) > 1e-9 or middle == 0 or middle == len(inputs) - 1:
        raise SimulationError("the DC sweep has no point at zero with a neighbour on each side")
    return (outputs[middle + 1] - outputs[middle - 1]) / (inputs[middle + 1] - inputs[middle - 1])


def chord_gain(inputs, outputs, amplitude):
    """Slope of the chord from -amplitude to amplitude."""
    if amplitude <= 0 or amplitude > inputs[-1] or -amplitude < inputs[0]:
        raise SimulationError(f"the DC sweep does not reach +-{amplitude:g} V")
    high, low = np.interp([amplitude, -amplitude], inputs, outputs)
    return (high - low) / (2 * amplitude)


def line_fit(inputs, outputs, span):
    """Least-squares line over +-span: its slope and the worst residual, sign kept."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    inside = np.abs(inputs) <= span * (1 + 1e-9)
    if np.count_nonzero(inside) < 3:
        raise SimulationError(f"the DC sweep has fewer than three points within +-{span:g} V")
    slope, offset = np.polyfit(inputs[inside], outputs[inside], 1)
    residuals = outputs[inside] - (slope * inputs[inside] + offset)
    return slope, worst(residuals)


def sine_samples(table):
    """The analysed periods of a linearized sine run, checked for an even time step."""
    if len(table) < SAMPLES + 1:
        raise SimulationError(f"the sine run has {len(table)} samples, expected at least {SAMPLES + 1}")
    times = table[:SAMPLES + 1, 0]
    step = STEP_PS * 1e-12
    if abs(times[0] - SINE_START_NS * 1e-9) > step / 100:
        raise SimulationError(f"the sine run starts at {times[0]:g} s, expected {SINE_START_NS * 1e-9:g} s")
    if np.max(np.abs(np.diff(times) - step)) > step / 100:
        raise SimulationError("the sine run does not have an even time step")
    return table[:SAMPLES, 1]


# Decks and runs

def deck(amplifier, corner, analysis, amplitude_mv=0, pdk_root="/opt/pdk"):
    fet, res, cap, vdd, temp = CORNERS[corner]
    text = TEMPLATE.read_text()
    for key, value in (("PDK_ROOT", pdk_root), ("FET", fet), ("RES", res), ("CAP", cap), ("VDD", vdd),
                       ("TEMP", temp), ("AMPLIFIERS", AMPLIFIER_DECK), ("AMPLIFIER", amplifier),
                       ("CORNER", corner), ("AMPLITUDE", f"{amplitude_mv}m"),
                       ("FREQUENCY", f"{FREQUENCY / 1e6:g}meg"), ("ANALYSIS", analysis)):
        text = text.replace(f"@{key}@", str(value))
    if "@" in text:
        raise SimulationError(f"{TEMPLATE} leaves a placeholder unfilled")
    return text


def run(folder, text):
    """One ngspice run on one thread in its own folder, emptied first."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.spice").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment, timeout=600)
    errors = [line for line in (folder / "run.log").read_text().splitlines() if line.lstrip().startswith("Error")]
    if result.returncode != 0 or errors:
        first = errors[0].strip() if errors else "no error line"
        raise SimulationError(f"{folder}: ngspice exit {result.returncode}, {first}")


def jobs(amplifiers, corners):
    for amplifier in amplifiers:
        for corner in corners:
            yield amplifier, corner, "dc", 0
            for amplitude in AMPLITUDES_MV:
                yield amplifier, corner, "sine", amplitude


def folder_name(amplifier, corner, kind, amplitude):
    return f"{amplifier}_{corner}_dc" if kind == "dc" else f"{amplifier}_{corner}_sine{amplitude}"


def simulate(workdir, amplifiers, corners, workers, pdk_root):
    def one(job):
        amplifier, corner, kind, amplitude = job
        analysis = DC_ANALYSIS if kind == "dc" else SINE_ANALYSIS
        run(workdir / folder_name(*job), deck(amplifier, corner, analysis, amplitude, pdk_root))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(one, jobs(amplifiers, corners)))


def measure(workdir, amplifier, corner):
    """Figures of one amplifier at one corner from its finished runs."""
    dc = workdir / folder_name(amplifier, corner, "dc", 0)
    tail_ua, out_cm, source_v, bias_v = read_table(dc / "op.txt", OPERATING_POINT)[0, 1:]
    transfer = read_table(dc / "transfer.txt", ("v-sweep", "vout"))
    inputs, outputs = transfer[:, 0], transfer[:, 1]
    try:
        check_sweep(inputs, max(AMPLITUDES_MV) / 1000)
        gain = small_signal_gain(inputs, outputs)
    except SimulationError as error:
        raise SimulationError(f"{dc / 'transfer.txt'}: {error}") from error

    figures = {"tail_ua": tail_ua, "out_cm": out_cm, "source_v": source_v, "bias_v": bias_v, "gain": gain,
               "transfer": (inputs, outputs), "chord": {}, "fit": {}, "thd": {}}
    for amplitude in AMPLITUDES_MV:
        figures["chord"][amplitude] = chord_gain(inputs, outputs, amplitude / 1000) / gain - 1
    for span in FIT_SPANS_MV:
        slope, residual = line_fit(inputs, outputs, span / 1000)
        figures["fit"][span] = (residual * 1000, residual / slope * 1000)
    for amplitude in AMPLITUDES_MV:
        sine = workdir / folder_name(amplifier, corner, "sine", amplitude) / "sine.txt"
        table = read_table(sine, ("time", "vout"))
        try:
            figures["thd"][amplitude] = thd(sine_samples(table), PERIODS)
        except (SimulationError, ValueError) as error:
            raise SimulationError(f"{sine}: {error}") from error
    return figures


def stage_chord_errors(inputs, with_stage, without_stage):
    """Chord errors of the negative-gm stage's own share, the difference of the two transfers."""
    share = np.asarray(with_stage) - np.asarray(without_stage)
    gain = small_signal_gain(inputs, share)
    return {amplitude: chord_gain(inputs, share, amplitude / 1000) / gain - 1 for amplitude in AMPLITUDES_MV}


# Tables

def print_tables(results, amplifiers, corners):
    rows = [(amplifier, corner, results[amplifier, corner]) for amplifier in amplifiers for corner in corners]

    print("amplifier corner tail_ua out_cm_v sa1_v vba_v gain")
    for amplifier, corner, figures in rows:
        print(f"{amplifier} {corner} {figures['tail_ua']:.1f} {figures['out_cm']:.3f} {figures['source_v']:.3f} "
              f"{figures['bias_v']:.3f} {figures['gain']:.4f}")

    print()
    print("amplifier corner " + " ".join(f"chord_error_{amplitude}mV_%" for amplitude in AMPLITUDES_MV))
    for amplifier, corner, figures in rows:
        print(f"{amplifier} {corner} " + " ".join(f"{100 * figures['chord'][amplitude]:.2f}"
                                                for amplitude in AMPLITUDES_MV))

    print()
    print("corner " + " ".join(f"stage_chord_error_{amplitude}mV_%" for amplitude in AMPLITUDES_MV))
    for corner in corners:
        inputs, with_stage = results["interp_amp", corner]["transfer"]
        without_stage = results["pairs_only", corner]["transfer"][1]
        errors = stage_chord_errors(inputs, with_stage, without_stage)
        print(f"{corner} " + " ".join(f"{100 * errors[amplitude]:.2f}" for amplitude in AMPLITUDES_MV))

    # The transfer is odd, so the worst residual has a twin of the other sign and only its size is printed.
    print()
    print("amplifier corner " + " ".join(f"fit_{span}mV_out_mV fit_{span}mV_in_mV" for span in FIT_SPANS_MV))
    for amplifier, corner, figures in rows:
        sizes = [f"{abs(output):.3f} {abs(referred):.3f}" for output, referred in
                 (figures["fit"][span] for span in FIT_SPANS_MV)]
        print(f"{amplifier} {corner} " + " ".join(sizes))

    print()
    print("amplifier corner " + " ".join(f"thd_{amplitude}mV_%" for amplitude in AMPLITUDES_MV))
    for amplifier, corner, figures in rows:
        print(f"{amplifier} {corner} " + " ".join(f"{100 * figures['thd'][amplitude]:.3f}"
                                                for amplitude in AMPLITUDES_MV))


def gain_mismatch(results):
    """plain_amp's small-signal gain at tt over interp_amp's, less one."""
    return results["plain_amp", "tt"]["gain"] / results["interp_amp", "tt"]["gain"] - 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/interp_linearity.py")
    parser.add_argument("--workdir", type=Path, default=ROOT / "build" / "work" / "interp_linearity")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="ngspice runs at a time")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in the workdir")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not (Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "continuous").is_dir():
        print(f"error: no sky130A continuous models under {pdk_root}", file=sys.stderr)
        return 1
    if shutil.which("ngspice") is None:
        print("error: ngspice is not on PATH", file=sys.stderr)
        return 1

    corners = tuple(CORNERS)
    try:
        if not args.reuse:
            simulate(args.workdir, AMPLIFIERS, corners, args.jobs, pdk_root)
        results = {(amplifier, corner): measure(args.workdir, amplifier, corner)
                   for amplifier in AMPLIFIERS for corner in corners}
    except (SimulationError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print_tables(results, AMPLIFIERS, corners)
    mismatch = gain_mismatch(results)
    print()
    print(f"gain match at tt: plain_amp over interp_amp {100 * mismatch:+.2f} %")
    if abs(mismatch) > GAIN_MATCH:
        print(f"error: the gains at tt differ by more than {100 * GAIN_MATCH:g} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
