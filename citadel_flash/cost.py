"""Simulation cost of an extracted cell: ngspice setup time and time per Newton iteration."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FIELDS = {
    "elapsed_s": r"Total elapsed time \(seconds\) = (\S+)",
    "loading_s": r"Netlist loading time = (\S+)",
    "expansion_s": r"Subckt and Param expansion time = (\S+)",
    "parsing_s": r"Netlist parsing time = (\S+)",
    "transient_iterations": r"Transient iterations = (\S+)",
    "transient_points": r"Transient timepoints = (\S+)",
    "transient_s": r"Transient analysis time = (\S+)",
    "transient_load_s": r"Transient load time = (\S+)",
}

NGSPICE_TIMEOUT_S = 1800


class CostError(ValueError):
    """Accounting output that is missing or cannot be read."""


def parse_accounting(text):
    """The figures of ngspice's `.options acct` report; every field must be present once."""
    figures = {}
    for name, pattern in FIELDS.items():
        found = re.findall(pattern, text)
        if not found:
            raise CostError(f"ngspice accounting has no line for {name} (pattern {pattern!r})")
        if len(found) > 1:
            raise CostError(f"ngspice accounting has {len(found)} lines for {name}; one analysis expected")
        try:
            figures[name] = float(found[0])
        except ValueError as error:
            raise CostError(f"ngspice accounting gives {name} = {found[0]!r}, not a number") from error
    if figures["transient_iterations"] <= 0:
        raise CostError("ngspice accounting shows no transient iterations, so no cost per iteration")
    return figures


def count_devices(netlist_text):
    """Transistors and resistors of an extracted netlist (parasitic capacitors left out)."""
    count = 0
    for line in netlist_text.splitlines():
        if re.match(r"^[Xx]\S*\s.*sky130_fd_pr__(nfet|pfet|res)", line):
            count += 1
    if count == 0:
        raise CostError("the netlist holds no sky130 transistor or resistor")
    return count


def summarise(figures, devices):
    setup = figures["loading_s"] + figures["expansion_s"] + figures["parsing_s"]
    per_iteration = figures["transient_s"] / figures["transient_iterations"]
    return {
        "devices": devices,
        "setup_s": setup,
        "iteration_us": per_iteration * 1e6,
        "iteration_us_per_device": per_iteration * 1e6 / devices,
        "iterations_per_point": figures["transient_iterations"] / figures["transient_points"],
    }


def project(summary, devices, iterations):
    """Wall time of a run of another cell from the measured cost per device and iteration."""
    return devices * summary["iteration_us_per_device"] * 1e-6 * iterations


def run(deck, workdir):
    if shutil.which("ngspice") is None:
        raise CostError("ngspice is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    # ngspice spreads model evaluation over every core unless told otherwise
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", str(deck), "-o", "cost.out"], cwd=workdir, env=environment,
                            capture_output=True, text=True, timeout=NGSPICE_TIMEOUT_S)
    wall = time.monotonic() - start
    output = (workdir / "cost.out").read_text() if (workdir / "cost.out").is_file() else ""
    if result.returncode != 0:
        raise CostError(f"ngspice exited with {result.returncode} on {deck}; see {workdir / 'cost.out'}")
    return output, wall


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m citadel_flash.cost")
    parser.add_argument("deck", help="an ngspice deck with `.options acct` and one transient")
    parser.add_argument("netlist", help="the extracted netlist that the deck includes")
    parser.add_argument("--workdir", default="build/work/cost")
    parser.add_argument("--project", nargs=2, action="append", metavar=("DEVICES", "ITERATIONS"), default=[])
    parser.add_argument("--instances", type=int, default=1, help="copies of the netlist's cell in the deck")
    args = parser.parse_args(argv)
    try:
        if args.instances < 1:
            raise CostError(f"--instances {args.instances}: the deck holds at least one copy of the cell")
        devices = count_devices(Path(args.netlist).read_text()) * args.instances
        output, wall = run(Path(args.deck).resolve(), args.workdir)
        summary = summarise(parse_accounting(output), devices)
    except (CostError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"devices = {summary['devices']}")
    print(f"wall_s = {wall:.2f}")
    print(f"setup_s = {summary['setup_s']:.3f}")
    print(f"iteration_us = {summary['iteration_us']:.1f}")
    print(f"iteration_us_per_device = {summary['iteration_us_per_device']:.3f}")
    print(f"iterations_per_point = {summary['iterations_per_point']:.2f}")
    for devices_text, iterations_text in args.project:
        seconds = project(summary, int(devices_text), int(iterations_text))
        print(f"projected_s devices={devices_text} iterations={iterations_text} = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
