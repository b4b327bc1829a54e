"""Method study for the flash_core static bench: accuracy and cost of threshold sweeps at flash_core scale.

python3 studies/static_method.py [--netlists DIR] [--runs DIR] [--workdir DIR] [--cores 0 1]

The deck holds the 15 extracted comparators in track on the extracted interp_array and ladder
(about 1900 devices), with the bias of the amplifier benches. Each method finds the 15 latch
thresholds, and each is compared with a fully converged DC sweep of the same circuit. Outside CI.
"""

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from citadel_flash import cost  # noqa: E402
from citadel_flash.thresholds import ThresholdError, find_thresholds, read_wrdata  # noqa: E402

COMPARATORS = 15
NGSPICE_TIMEOUT_S = 3600

# Nominal corners from the interp_array bench, a mismatch sample from the interp_amp bench
CASES = {
    "tt": "interp_array/tt",
    "ss_1v35_hot": "interp_array/ss_1v35_hot",
    "ff_1v65_cold": "interp_array/ff_1v65_cold",
    "ss_1v35_hot_sample_1": "interp_amp/ss_1v35_hot_sample_1",
}

TAPS = " ".join(f"t{index}" for index in range(1, 9))
OUTPUTS = " ".join(f"op{j:02d}" for j in range(1, 16)) + " " + " ".join(f"on{j:02d}" for j in range(1, 16))
LATCH = " ".join(f"v(xc{j:02d}.l1)-v(xc{j:02d}.l2)" for j in range(1, 16))

BODY = f"""xarr inp inn vrefp {TAPS} vrefn vba {OUTPUTS} vdd 0 interp_array
xladder vrefp {TAPS} vrefn 0 ladder
{{comparators}}
Vdd vdd 0 {{{{vdd}}}}
Vcm cm 0 0.8
Vrefp vrefp 0 1.025
Vrefn vrefn 0 0.575
Vd vd 0 {{source}}
Einp inp cm vd 0 0.5
Einn cm inn vd 0 0.5
Iba vdd vba 250u
Ibn vdd vbn 20u
XMBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 nf=1 m=1
Ibp vbp 0 20u
XMBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1 m=1
"""

# latches held in track: CLK high, CLKB and EQ low
COMPARATOR = "xc{j:02d} op{j:02d} on{j:02d} vdd 0 vdd vbn vbp q{j:02d}p q{j:02d}n vdd 0 comparator"

NODESETS = ".nodeset v(vba)=0.55 v(vbn)=0.55 v(vbp)={vdd-0.62}\n"
TIGHT = ".options reltol=1e-6 vntol=1e-9\n"

# Quasi-static ramp: 50 us from the balanced input to -450 mV, then 0.9 V in 1 ms. Only the slow
# part is saved, and the maximum step moves the input by one sweep step.
RAMP_SOURCE = "pwl(0 0 50u -0.45 1.05m 0.45)"


def ramp_control(step_mv):
    step = 1e-3 * step_mv * 1e-3 / 0.9
    return f"tran {step / 10:.4g} 1.05m 50u {step:.4g}\nwrdata waves.txt v(vd) {LATCH}\n"


# method: (spiceinit, source, extra netlist lines, control)
METHODS = {
    "reference": ("plain", "0", TIGHT, f"dc vd -0.45 0.45 1m\nwrdata waves.txt v(vd) {LATCH}\n"),
    "setup": ("signoff", "0", "", "rusage all\nquit 0\n"),
    "dc_lsb8_8points": ("signoff", "0", "", f"dc vd -0.025 0.01875 6.25m\nwrdata waves.txt v(vd) {LATCH}\n"),
    "ramp_lsb8": ("signoff", RAMP_SOURCE, NODESETS, ramp_control(6.25)),
    "ramp_lsb8_tight": ("signoff", RAMP_SOURCE, NODESETS + TIGHT, ramp_control(6.25)),
    "ramp_lsb8_klu": ("signoff", RAMP_SOURCE, NODESETS + ".options klu\n", ramp_control(6.25)),
    "ramp_lsb4": ("signoff", RAMP_SOURCE, NODESETS, ramp_control(12.5)),
    "windows": ("signoff", "0", "", None),
    "updown_1us": ("signoff", "pwl(0 -0.45 1u 0.45 2u -0.45)", NODESETS,
                   f"tran 0.7n 2u 0 6.944n\nwrdata waves.txt v(vd) {LATCH}\n"),
}

WINDOW_V = 0.5e-3
WINDOW_STEP_V = 0.25e-3


def window_control(centres):
    """A converged DC sweep of 0.5 mV either side of each threshold, every point a full operating point."""
    lines = []
    for j, centre in enumerate(centres, start=1):
        lines += [f"dc vd {centre - WINDOW_V:.7f} {centre + WINDOW_V:.7f} {WINDOW_STEP_V}",
                  f"let latch = v(xc{j:02d}.l1) - v(xc{j:02d}.l2)",
                  f"meas dc window_c{j:02d} when latch=0 cross=1"]
    return "\n".join(lines) + "\n"


# Setup is loading plus expansion, as in the cost tool: ngspice-45's expansion time holds the parsing.
ACCOUNTING = {
    "setup_s": (cost.FIELDS["loading_s"], cost.FIELDS["expansion_s"]),
    "analysis_s": (cost.FIELDS["analysis_s"],),
    "iterations": (cost.FIELDS["total_iterations"],),
    "points": (cost.FIELDS["transient_points"],),
}


class StudyError(RuntimeError):
    """A run that failed or a log that cannot be read."""


def split_run_deck(text, name):
    """Header (models, corner, seed) and trailing parameters of a signoff bench deck."""
    marker = ".include cells.spice\n"
    if text.count(marker) != 1 or text.count(".endc") != 1:
        raise StudyError(f"{name}: not a signoff bench deck (one cells include and one control block expected)")
    head = text.split(marker)[0] + marker
    tail = text.split(".endc", 1)[1]
    return head, tail


def deck_text(head, tail, method, control=None):
    _, source, extra, default = METHODS[method]
    control = default if control is None else control
    comparators = "\n".join(COMPARATOR.format(j=j) for j in range(1, COMPARATORS + 1))
    body = BODY.format(comparators=comparators, source=source)
    return (head + body + extra + ".control\nset num_threads=1\n" + control + "rusage all\n.endc\n" + tail)


def spiceinit(kind):
    if kind == "signoff":
        return "\n".join(cost.SIGNOFF_SPICEINIT) + "\n"
    return "set num_threads=1\n"


def accounting(text, name):
    figures = {}
    for key, patterns in ACCOUNTING.items():
        total = 0.0
        for pattern in patterns:
            found = re.findall(pattern, text)
            if len(found) != 1:
                raise StudyError(f"{name}: {len(found)} accounting lines match {pattern!r}, one expected")
            total += float(found[0])
        figures[key] = total
    figures["gmin"] = text.count("Starting dynamic gmin")
    return figures


def run(folder, core, reuse=False):
    log = folder / "run.log"
    if reuse and log.exists() and log.stat().st_mtime > (folder / "deck.sp").stat().st_mtime:
        figures = accounting(log.read_text(), str(folder))
        figures["wall_s"] = float("nan")
        return figures
    started = time.monotonic()
    command = ["taskset", "-c", str(core), "ngspice", "-b", "deck.sp"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=NGSPICE_TIMEOUT_S,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    wall = time.monotonic() - started
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0:
        raise StudyError(f"{folder}: ngspice exited with {result.returncode}")
    figures = accounting(output, str(folder))
    figures["wall_s"] = wall
    return figures


def thresholds(folder):
    _, values = read_wrdata(folder / "waves.txt", COMPARATORS + 1)
    names = [f"c{j:02d}" for j in range(1, COMPARATORS + 1)]
    return [result.threshold for result in find_thresholds(values[:, 0], values[:, 1:], names)]


def window_thresholds(folder):
    text = (folder / "run.log").read_text()
    found = {}
    for j in range(1, COMPARATORS + 1):
        values = re.findall(rf"^window_c{j:02d}\s*=\s*(\S+)", text, re.M)
        if len(values) != 1:
            raise StudyError(f"{folder}: {len(values)} values of window_c{j:02d}, one expected")
        found[j] = float(values[0])
    return [found[j] for j in range(1, COMPARATORS + 1)]


def prepare(args, case, method, head, tail, cells, control=None):
    folder = args.workdir / case / method
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    deck = deck_text(head, tail, method, control)
    if not (args.reuse and (folder / "deck.sp").exists() and (folder / "deck.sp").read_text() == deck):
        (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit(METHODS[method][0]))
    return folder


def run_all(jobs, cores, reuse):
    keys = [key for key, _ in jobs]
    found = cost.run_all([folder for _, folder in jobs], cores, lambda folder, core: run(folder, core, reuse))
    return dict(zip(keys, found))


def worst_uv(found, reference):
    return f"{max(abs(a - b) for a, b in zip(found, reference)) * 1e6:.2f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/static_method.py")
    parser.add_argument("--netlists", type=Path, default=Path("build/signoff/frontend/netlists"))
    parser.add_argument("--runs", type=Path, default=Path("build/signoff/frontend/spec"))
    parser.add_argument("--workdir", type=Path, default=Path("build/work/static_method"))
    parser.add_argument("--cores", type=int, nargs="+", default=[0, 1], help="one ngspice run at a time on each")
    parser.add_argument("--cases", default=",".join(CASES))
    parser.add_argument("--methods", default=",".join(METHODS))
    parser.add_argument("--reuse", action="store_true", help="read the logs of earlier runs of unchanged decks")
    args = parser.parse_args(argv)
    cores = args.cores
    cases = args.cases.split(",")
    methods = args.methods.split(",")
    if "windows" in methods and "ramp_lsb8" not in methods:
        methods.insert(0, "ramp_lsb8")

    try:
        cells = "".join((args.netlists / f"{cell}.spice").read_text()
                        for cell in ("interp_array", "ladder", "comparator"))
        decks = {case: split_run_deck((args.runs / CASES[case] / "run.sp").read_text(), case) for case in cases}

        # every method, then the converged windows around the thresholds of the ramp
        jobs = [((case, method), prepare(args, case, method, *decks[case], cells))
                for case in cases for method in methods if method != "windows"]
        results = run_all(jobs, cores, args.reuse)
        if "windows" in methods:
            jobs = []
            for case in cases:
                centres = thresholds(args.workdir / case / "ramp_lsb8")
                jobs.append(((case, "windows"), prepare(args, case, "windows", *decks[case], cells,
                                                        window_control(centres))))
            results.update(run_all(jobs, cores, args.reuse))
    except (OSError, KeyError, StudyError, ThresholdError, cost.CostError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("| case | method | wall s | setup s | analysis s | iterations | time points | gmin "
          "| worst error against the windows, uV | against the plain DC sweep, uV |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    status = 0
    for case in cases:
        try:
            windows = window_thresholds(args.workdir / case / "windows") if "windows" in methods else None
            plain = thresholds(args.workdir / case / "reference") if "reference" in methods else None
        except (StudyError, ThresholdError, OSError) as error:
            print(f"error: {case}: {error}", file=sys.stderr)
            return 1
        for method in methods:
            figures = results[(case, method)]
            against = ["", ""]
            if (args.workdir / case / method / "waves.txt").exists() and method != "dc_lsb8_8points":
                try:
                    found = thresholds(args.workdir / case / method)
                    against = [worst_uv(found, windows) if windows else "", worst_uv(found, plain) if plain else ""]
                except ThresholdError as failure:
                    against = [f"no thresholds: {failure}", ""]
                    status = 1
            elif method == "windows" and plain:
                against = ["", worst_uv(windows, plain)]
            print(f"| {case} | {method} | {figures['wall_s']:.2f} | {figures['setup_s']:.2f} | "
                  f"{figures['analysis_s']:.2f} | {figures['iterations']:.0f} | {figures['points']:.0f} | "
                  f"{figures['gmin']} | {against[0]} | {against[1]} |")
    return status


if __name__ == "__main__":
    sys.exit(main())
