"""Simulation cost of the extracted cells as sign-off runs them: ngspice setup and Newton iterations."""

import argparse
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# These are the settings signoff writes into its own .spiceinit (its sourcepath line aside). Under
# ngbehavior=hsa the setup is several times cheaper and every point of a DC sweep starts cold.
SIGNOFF_SPICEINIT = (
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
)

FIELDS = {
    "elapsed_s": r"Total elapsed time \(seconds\) = (\S+)",
    "loading_s": r"Netlist loading time = (\S+)",
    "expansion_s": r"Subckt and Param expansion time = (\S+)",
    "parsing_s": r"Netlist parsing time = (\S+)",
    "transient_iterations": r"Transient iterations = (\S+)",
    "transient_points": r"Transient timepoints = (\S+)",
    "transient_s": r"Transient analysis time = (\S+)",
    "transient_load_s": r"Transient load time = (\S+)",
    "total_iterations": r"Total iterations = (\S+)",
    "analysis_s": r"Total analysis time \(seconds\) = (\S+)",
}

ANALYSES = ("tran", "dc")
NGSPICE_TIMEOUT_S = 1800
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class CostError(ValueError):
    """Accounting output or a deck that is missing or cannot be read."""


# accounting

def parse_accounting(text, analysis="tran"):
    """The figures of ngspice's accounting report; every field must be present once and finite."""
    if analysis not in ANALYSES:
        raise CostError(f"analysis {analysis!r}: expected one of {', '.join(ANALYSES)}")
    figures = {}
    for name, pattern in FIELDS.items():
        found = re.findall(rf"^{pattern}\s*$", text, re.M)
        if not found:
            raise CostError(f"ngspice accounting has no line for {name} (pattern {pattern!r})")
        if len(found) > 1:
            raise CostError(f"ngspice accounting has {len(found)} lines for {name}; one analysis expected")
        try:
            value = float(found[0])
        except ValueError as error:
            raise CostError(f"ngspice accounting gives {name} = {found[0]!r}, not a number") from error
        if not math.isfinite(value) or value < 0:
            raise CostError(f"ngspice accounting gives {name} = {found[0]!r}, not a finite figure of zero or more")
        figures[name] = value

    if analysis == "tran":
        if figures["transient_iterations"] <= 0:
            raise CostError("ngspice accounting shows no transient iterations, so no cost per iteration")
        if figures["transient_points"] <= 0:
            raise CostError("ngspice accounting shows no transient time points, so no cost per point")
    else:
        if figures["transient_points"] > 0:
            raise CostError("ngspice accounting shows transient time points in a DC deck; one analysis expected")
        if figures["total_iterations"] <= 0:
            raise CostError("ngspice accounting shows no iterations, so no cost per iteration")
    return figures


def data_rows(text):
    """The point count that ngspice prints after the deck's one analysis."""
    found = re.findall(r"^No\. of Data Rows : (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise CostError(f"the output has {len(found)} 'No. of Data Rows' lines; one analysis expected")
    if not found[0].isdigit() or int(found[0]) == 0:
        raise CostError(f"the output gives {found[0]!r} data rows, not a count above zero")
    return int(found[0])


def gmin_notes(text):
    return len(re.findall(r"Starting dynamic gmin stepping", text))


def summarise(figures, analysis, rows):
    """Cost per iteration and per point; a DC sweep counts its rows, a transient its time points."""
    # ngspice's expansion timer runs on to the end of parsing, so parsing is already inside it;
    # loading, expansion and the analysis add up to the elapsed time.
    setup = figures["loading_s"] + figures["expansion_s"]
    if analysis == "tran":
        iterations = figures["transient_iterations"]
        points = figures["transient_points"]
        seconds = figures["transient_s"]
    else:
        iterations = figures["total_iterations"]
        points = rows
        seconds = figures["analysis_s"]
    return {
        "setup_s": setup,
        "analysis_s": figures["analysis_s"],
        "iterations": iterations,
        "points": points,
        "rows": rows,
        "iteration_ms": seconds / iterations * 1e3,
        "iterations_per_point": iterations / points,
        "point_ms": seconds / points * 1e3,
    }


def count_devices(netlist_text):
    """Transistors and resistors of an extracted netlist (parasitic capacitors left out)."""
    count = 0
    for line in netlist_text.splitlines():
        if re.match(r"^[Xx]\S*\s.*sky130_fd_pr__(nfet|pfet|res)", line):
            count += 1
    if count == 0:
        raise CostError("the netlist holds no sky130 transistor or resistor")
    return count


# decks

def expand(template, values, count=None):
    """A deck from its template: @NAME@ filled from values, each @INDEX@ line repeated count times."""
    indexed = [line for line in template.splitlines() if "@INDEX@" in line]
    if count is None:
        if indexed:
            raise CostError("the template has @INDEX@ lines but no instance count was given")
        lines = template.splitlines()
    else:
        if count < 1:
            raise CostError(f"{count} instances: a deck holds at least one")
        if not indexed:
            raise CostError("the template has no @INDEX@ line to repeat")
        lines = []
        for line in template.splitlines():
            if "@INDEX@" in line:
                lines += [line.replace("@INDEX@", str(index)) for index in range(1, count + 1)]
            else:
                lines.append(line)
        values = dict(values, COUNT=str(count))

    text = "\n".join(lines) + "\n"
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z_]+@", text)))
    if left:
        raise CostError(f"the template's {', '.join(left)} has no value")
    return text


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.lower())
    if match is None:
        raise CostError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def sweep_points(deck_text):
    """Points of the deck's one .dc sweep, both ends included."""
    cards = [line.split() for line in deck_text.splitlines() if line.lower().startswith(".dc")]
    if len(cards) != 1 or len(cards[0]) != 5:
        raise CostError("the deck needs exactly one .dc card over one source (.dc SOURCE START STOP STEP)")
    start, stop, step = (spice_number(field) for field in cards[0][2:])
    if step == 0 or (stop - start) / step < 0:
        raise CostError(f"the .dc step {cards[0][4]} does not lead from {cards[0][2]} to {cards[0][3]}")
    return round((stop - start) / step) + 1


# runs

def run(deck_text, workdir, core):
    """One ngspice run in its own folder, on one thread pinned to one core."""
    for tool in ("ngspice", "taskset"):
        if shutil.which(tool) is None:
            raise CostError(f"{tool} is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("\n".join(SIGNOFF_SPICEINIT) + "\n")
    (workdir / "deck.spice").write_text(deck_text)
    log = workdir / "cost.out"
    log.unlink(missing_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["taskset", "-c", str(core), "ngspice", "-b", "deck.spice", "-o", "cost.out"],
                                cwd=workdir, env=environment, capture_output=True, text=True,
                                timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise CostError(f"ngspice ran past {NGSPICE_TIMEOUT_S} s in {workdir}") from error
    if result.returncode != 0:
        raise CostError(f"ngspice exited with {result.returncode} in {workdir}; see {log}")
    if not log.is_file():
        raise CostError(f"ngspice wrote no {log}")
    return log.read_text()


def measure(job, core):
    output = run(job["deck"], job["workdir"], core)
    figures = parse_accounting(output, job["analysis"])
    rows = data_rows(output)
    if "expected_rows" in job and rows != job["expected_rows"]:
        raise CostError(f"{job['label']}: {rows} data rows, the sweep has {job['expected_rows']} points")
    summary = summarise(figures, job["analysis"], rows)
    summary.update(label=job["label"], devices=job["devices"], gmin=gmin_notes(output))
    return summary


def run_all(jobs, cores, task=None):
    """task(job, core) for each job, results in the order given, at most one on each core at a time."""
    task = measure if task is None else task
    free = queue.Queue()
    for core in cores:
        free.put(core)

    def pinned(job):
        core = free.get()
        try:
            return task(job, core)
        finally:
            free.put(core)

    with ThreadPoolExecutor(len(cores)) as pool:
        futures = [pool.submit(pinned, job) for job in jobs]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


def table(summaries):
    lines = ["| run | devices | setup s | analysis s | iterations | points | ms/iteration | iterations/point "
             "| ms/point | gmin notes |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for item in summaries:
        lines.append(f"| {item['label']} | {item['devices']} | {item['setup_s']:.2f} | {item['analysis_s']:.2f} | "
                     f"{item['iterations']:.0f} | {item['points']:.0f} | {item['iteration_ms']:.3f} | "
                     f"{item['iterations_per_point']:.2f} | {item['point_ms']:.2f} | {item['gmin']} |")
    return "\n".join(lines)


def jobs_from(args):
    """The runs in the order of the table: the comparators by count, then the amplifier array."""
    if args.flash_scale not in args.counts:
        raise CostError(f"--flash-scale {args.flash_scale} is not among the comparator counts")
    if len(set(args.counts)) != len(args.counts):
        raise CostError(f"--counts {' '.join(map(str, args.counts))}: each count once")
    values = {"PDK_ROOT": args.pdk_root, "COMPARATOR": args.comparator.resolve(),
              "ARRAY": args.array.resolve(), "LADDER": args.ladder.resolve()}
    comparator_devices = count_devices(args.comparator.read_text())
    array_devices = count_devices(args.array.read_text()) + count_devices(args.ladder.read_text())
    template = args.comparator_deck.read_text()

    jobs = []
    for count in sorted(args.counts):
        label = f"{count} comparator{'s' if count > 1 else ''}, tran 4 ns at 20 ps"
        if count == args.flash_scale:
            label += " (flash_core scale)"
        jobs.append({"label": label, "analysis": "tran", "deck": expand(template, values, count),
                     "devices": comparator_devices * count, "workdir": args.workdir / f"comparator_{count:02d}"})

    dc_deck = expand(args.dc_deck.read_text(), values)
    jobs.append({"label": "interp_array and ladder, dc sweep at 5 mV", "analysis": "dc", "deck": dc_deck,
                 "devices": array_devices, "expected_rows": sweep_points(dc_deck),
                 "workdir": args.workdir / "array_dc"})
    jobs.append({"label": "interp_array and ladder, ramp at 5 mV a step", "analysis": "tran",
                 "deck": expand(args.ramp_deck.read_text(), values), "devices": array_devices,
                 "workdir": args.workdir / "array_ramp"})
    return jobs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m citadel_flash.cost")
    parser.add_argument("--pdk-root", required=True)
    parser.add_argument("--comparator", type=Path, required=True, help="extracted comparator netlist")
    parser.add_argument("--array", type=Path, required=True, help="extracted interp_array netlist")
    parser.add_argument("--ladder", type=Path, required=True, help="extracted ladder netlist")
    parser.add_argument("--comparator-deck", type=Path, required=True, help="template with an @INDEX@ line")
    parser.add_argument("--dc-deck", type=Path, required=True)
    parser.add_argument("--ramp-deck", type=Path, required=True)
    parser.add_argument("--counts", type=int, nargs="+", default=[1, 5, 10, 15, 23])
    parser.add_argument("--flash-scale", type=int, default=23, help="comparator count as large as flash_core")
    parser.add_argument("--workdir", type=Path, default=Path("build/work/cost"))
    parser.add_argument("--cores", type=int, nargs="+", required=True, help="one ngspice run at a time on each")
    args = parser.parse_args(argv)
    try:
        if len(set(args.cores)) != len(args.cores):
            raise CostError(f"--cores {' '.join(map(str, args.cores))}: each core once")
        jobs = jobs_from(args)

        # We start the DC sweep first, as it is by far the longest run, and the rest from the largest
        # deck down, so that the cores finish at about the same time.
        order = sorted(jobs, key=lambda job: (job["analysis"] != "dc", -job["devices"]))
        start = time.monotonic()
        results = run_all(order, args.cores)
        wall = time.monotonic() - start
    except (CostError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(table([results[order.index(job)] for job in jobs]))
    print(f"wall s of all runs: {wall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
