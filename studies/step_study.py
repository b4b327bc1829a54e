"""Decision time and cost of the latch bench's decision run at several maximum time steps.

python3 studies/step_study.py RUN_FOLDER STEP_PS ...

RUN_FOLDER is one corner of a signoff run of the latch_offset bench (it holds run.sp, cells.spice
and run.log). The study repeats that run's last transient, the decision 2 mV past the trip point
found there, once for each maximum step, with ngspice's accounting on. Outside CI.
"""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from citadel_flash.cost import CostError, parse_accounting  # noqa: E402

DECISION = """.options acct
.control
set num_threads=1
let trial = {trial} + 0.002
let half_in = trial / 2
alter vdp dc = $&half_in
let half_in = -trial / 2
alter vdn dc = $&half_in
tran 1p 3.9n 0 {step}p
let mid_rail = v(vdd)[0] / 2
let out_diff = v(outp) - v(outn)
meas tran decision trig v(clk) val=$&mid_rail fall=2 targ out_diff val=$&mid_rail rise=1 td=3n
let decision_ps = decision * 1e12
print decision_ps
rusage all
.endc
"""


def trip_point(log_text):
    """The trip point in volts that the search in the run log found."""
    found = re.findall(r"^offset_mv\s*=\s*(\S+)", log_text, re.M)
    if len(found) != 1:
        raise CostError(f"the run log has {len(found)} offset_mv lines, expected one")
    try:
        return float(found[0]) / 1000
    except ValueError as error:
        raise CostError(f"the run log gives offset_mv = {found[0]!r}, not a number") from error


def decision_deck(run_text, trial, step_ps):
    """The bench deck with its search replaced by the one decision run at trial."""
    if run_text.count(".control") != 1 or run_text.count(".endc") != 1:
        raise CostError("the bench deck must have exactly one control block")
    head, rest = run_text.split(".control", 1)
    tail = rest.split(".endc", 1)[1]
    return head + DECISION.format(trial=trial, step=step_ps) + tail


def run(folder, step_ps):
    folder = Path(folder)
    trial = trip_point((folder / "run.log").read_text())
    with tempfile.TemporaryDirectory() as work:
        shutil.copy(folder / "cells.spice", work)
        deck = Path(work) / "step.sp"
        deck.write_text(decision_deck((folder / "run.sp").read_text(), trial, step_ps))
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True,
                                timeout=600)
    output = result.stdout + result.stderr
    decision = re.findall(r"^decision_ps\s*=\s*(\S+)", output, re.M)
    if result.returncode != 0 or len(decision) != 1:
        raise CostError(f"ngspice gave no decision time at a {step_ps} ps step (exit {result.returncode})")
    figures = parse_accounting(output)
    return float(decision[0]), figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/step_study.py")
    parser.add_argument("folder", type=Path)
    parser.add_argument("steps", type=float, nargs="+", help="maximum time steps in ps")
    args = parser.parse_args(argv)
    print("step_ps decision_ps time_points iterations analysis_s")
    for step in args.steps:
        try:
            decision, figures = run(args.folder, step)
        except (CostError, OSError, subprocess.TimeoutExpired) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"{step:g} {decision:.1f} {figures['transient_points']:.0f} {figures['transient_iterations']:.0f} "
              f"{figures['transient_s']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
