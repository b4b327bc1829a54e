"""Crossing study of the comparator and the amplifier array: their benches at the corners that the
specification's ranges allow and that CI does not run, on the extracted netlists.

python3 studies/crossings.py [--cores 0 1] [--table FILE]

Each run is one signoff sim of one bench at one crossing, pinned to a core. Outside CI.
"""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from citadel_flash import cost  # noqa: E402

# name, process, supply, temperature, resistors and capacitors (None for nominal)
CROSSINGS = [
    ("ss_1v35_cold_rc_high", "ss", 1.35, -40, "high"),
    ("ff_1v35_hot_rc_high", "ff", 1.35, 85, "high"),
    ("ss_1v5_rc_low", "ss", 1.5, 27, "low"),
    ("ff_1v5_rc_high", "ff", 1.5, 27, "high"),
    ("fs_1v35_hot", "fs", 1.35, 85, None),
    ("sf_1v35_hot", "sf", 1.35, 85, None),
]

# figure, bench, label, unit; the limits come from the project's rows (figure_limits)
FIGURES = [
    ("toggles", "comparator_supply", "decision alternates every cycle (400 and 50 mV)", ""),
    ("least_toggle_mv", "least_toggle", "least held input that toggles", "mV"),
    ("decision_ps", "latch_offset", "decision", "ps"),
    ("low_margin_v", "latch_offset", "low margin", "V"),
    ("memory_mv", "comparator_memory", "memory", "mV"),
    ("track_margin_v", "comparator_supply", "outputs in track above the bubble gate's trip point", "V"),
    ("supply_ua", "comparator_supply", "supply current", "uA"),
    ("latch_lag_ps", "latch_lag", "latch behind the preamplifier after a step, 63 %", "ps"),
    ("gain", "interp_amp", "amplifier gain at its crossing", ""),
    ("bw_ghz", "interp_amp", "amplifier bandwidth into two comparators", "GHz"),
    ("current_ua", "interp_amp", "amplifier supply current", "uA"),
    ("end_pull_mv", "interp_array", "end pull", "mV"),
    ("inner_error_mv", "interp_array", "inner error", "mV"),
    ("tail_headroom_v", "interp_array", "lowest amplifier tail drain", "V"),
    ("out_drop_min_v", "interp_array", "least output drop from VDD", "V"),
    ("out_drop_max_v", "interp_array", "largest output drop from VDD", "V"),
    ("chain_error_mv", "interp_chain", "threshold shift after a full-scale held step", "mV"),
    ("eq_min_ps", "interp_chain", "least EQB width that keeps the chain within its row", "ps"),
]

# study decks beside the project's benches
STUDY_BENCHES = [("least_toggle", "studies/comparator_least_toggle.spice"),
                 ("latch_lag", "studies/comparator_latch_lag.spice")]

# figures that a run may leave out: no decision, no current without toggling, no toggle at 50 mV,
# no EQB width when the chain misses at the design width
MAY_BE_ABSENT = {"decision_ps", "supply_ua", "least_toggle_mv", "eq_min_ps"}

CONFIG_PATH = ROOT / "build" / "crossings" / "crossings.toml"
PROJECT_CONFIG = ROOT / "signoff" / "frontend.toml"

LINE = re.compile(r"^(\w+) = (\S+)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class StudyError(Exception):
    pass


def config_text():
    """The study's signoff configuration: the project's, its crossings and the least-toggle deck."""
    lines = ['include = "signoff/frontend.toml"', 'name = "crossings-$tag"', "", "[vars]", 'tag = "study"', ""]
    for name, process, vdd, temp, passives in CROSSINGS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if passives:
            lines += [f'res = "{passives}"', f'cap = "{passives}"']
        lines.append("")
    for name, deck in STUDY_BENCHES:
        lines += ["[[bench]]", f'name = "{name}"', f'deck = "{deck}"', 'cell = "comparator"', ""]
    return "\n".join(lines)


def read_figures(path, names):
    """The named 'name = number' lines of one run's log; a doubled or garbled one is an error."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no run log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if not NUMBER.match(text):
            raise StudyError(f"{path}: {name} = {text} is not a number")
        if name in found:
            raise StudyError(f"{path}: {name} is printed twice")
        found[name] = float(text)
    missing = sorted(set(names) - set(found) - MAY_BE_ABSENT)
    if missing:
        raise StudyError(f"{path}: no {', '.join(missing)}")
    return found


def figure_limits(config_path, figures=None):
    """Lowest and highest allowed value of each figure, from the rows of the project's configuration.

    A row counts when it holds its figure at every corner without mismatch, as a crossing does: rows
    with corners or samples are left out. Rows of one figure must agree, and a figure without a row
    is reported only (None, None).
    """
    figures = FIGURES if figures is None else figures
    config_path = Path(config_path)
    if not config_path.is_file():
        raise StudyError(f"{config_path}: no configuration")
    try:
        config = tomllib.loads(config_path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{config_path}: not TOML ({error})") from None
    limits = {}
    for row in config.get("spec", []):
        if "corners" in row or "samples" in row:
            continue
        bounds = (row.get("min"), row.get("max"))
        figure = row.get("figure", "")
        if figure in limits and limits[figure][1] != bounds:
            raise StudyError(f"{config_path}: rows {limits[figure][0]} and {row.get('name')} hold {figure} "
                             f"to {limits[figure][1]} and {bounds}")
        limits.setdefault(figure, (row.get("name"), bounds))
    return {name: limits.get(f"{bench}.{name}", (None, (None, None)))[1] for name, bench, *_ in figures}


def judge(value, low, high):
    """'miss' for a value outside its bounds or an absent one that has a bound, else ''."""
    if value is None:
        return "miss" if low is not None or high is not None else ""
    if low is not None and value < low:
        return "miss"
    if high is not None and value > high:
        return "miss"
    return ""


def run_one(job, core):
    bench, corner = job
    tag = f"{corner}-{bench}"
    command = ["taskset", "-c", str(core), "signoff", "sim", str(CONFIG_PATH), bench, "--corner", corner,
               "--samples", "0", "-D", f"tag={tag}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = ROOT / "build" / "signoff" / f"crossings-{tag}.sim.{bench}" / "spec" / bench / corner / "run.log"
    if not log.is_file():
        raise StudyError(f"signoff sim {bench} at {corner} left no run log (exit {result.returncode}): "
                         f"{(result.stdout + result.stderr)[-400:]}")
    return read_figures(log, [name for name, bench_name, *_ in FIGURES if bench_name == bench])


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low} to {high}"
    if low is not None:
        return f"at least {low}"
    return f"at most {high}" if high is not None else ""


def table(results, limits):
    """RST grid of every figure at every crossing, misses marked; limits maps a figure to its bounds."""
    header = ["figure", "limit"] + [name for name, *_ in CROSSINGS]
    rows = []
    misses = []
    for name, _, label, unit in FIGURES:
        low, high = limits[name]
        cells = [f"{label}{', ' + unit if unit else ''}", limit_text(low, high)]
        for corner, *_ in CROSSINGS:
            value = results[corner].get(name)
            mark = judge(value, low, high)
            text = "none" if value is None else f"{value:.4g}"
            if mark:
                misses.append(f"{label} at {corner}: {text}")
                text += " (miss)"
            cells.append(text)
        rows.append(cells)
    widths = [max(len(row[index]) for row in rows + [header]) for index in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines), misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cores", nargs="+", type=int, default=[0, 1])
    parser.add_argument("--table", type=Path, default=ROOT / "build" / "crossings" / "table.rst")
    args = parser.parse_args(argv)
    try:
        limits = figure_limits(PROJECT_CONFIG)
    except StudyError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    CONFIG_PATH.parent.mkdir(parents=True, exist_ok=True)
    CONFIG_PATH.write_text(config_text())
    benches = sorted({bench for _, bench, *_ in FIGURES})
    jobs = [(bench, corner) for corner, *_ in CROSSINGS for bench in benches]
    try:
        found = cost.run_all(jobs, args.cores, task=run_one)
    except StudyError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    results = {corner: {} for corner, *_ in CROSSINGS}
    for (bench, corner), figures in zip(jobs, found):
        results[corner].update(figures)
    text, misses = table(results, limits)
    args.table.parent.mkdir(parents=True, exist_ok=True)
    args.table.write_text(text + "\n")
    print(text)
    print(f"misses: {len(misses)}")
    for miss in misses:
        print(f"  {miss}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
