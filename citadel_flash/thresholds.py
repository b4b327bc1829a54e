"""Comparator thresholds from the waveforms of the flash's quasi-static bench."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

RISING = 1
FALLING = -1
SEGMENT_NAMES = {RISING: "rising", FALLING: "falling"}
SWEEP_SHAPES = {(RISING,), (FALLING,), (RISING, FALLING), (FALLING, RISING)}


class ThresholdError(ValueError):
    """A bench output that cannot be read, or a comparator without one clean crossing."""


@dataclass
class Threshold:
    name: str
    up: float | None
    down: float | None
    threshold: float
    lag: float


# Reading wrdata output

def read_wrdata(path, vectors):
    """The scale and the vectors of a wrdata file without a header, one (scale, value) pair per vector."""
    path = Path(path)
    if vectors < 1:
        raise ThresholdError(f"{path}: {vectors} vectors requested, at least one is needed")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise ThresholdError(f"{path}: not a text file") from error
    except OSError as error:
        raise ThresholdError(f"{path}: cannot be read ({error.strerror})") from error
    if not text.strip():
        raise ThresholdError(f"{path}: empty")

    columns = 2 * vectors
    scale = []
    values = []
    previous = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ThresholdError(f"{path} line {number}: {len(fields)} columns, expected {columns} "
                                 f"for {vectors} vectors as (scale, value) pairs")
        row = []
        for column, field in enumerate(fields, start=1):
            try:
                value = float(field)
            except ValueError as error:
                raise ThresholdError(f"{path} line {number} column {column}: {field!r} is not a number") from error
            if not math.isfinite(value):
                raise ThresholdError(f"{path} line {number} column {column}: {field!r} is not finite")
            row.append(value)
        for column in range(2, columns, 2):
            if row[column] != row[0]:
                raise ThresholdError(f"{path} line {number}: scale columns disagree "
                                     f"(column 1 gives {fields[0]}, column {column + 1} gives {fields[column]})")
        if previous and row[0] <= scale[-1]:
            raise ThresholdError(f"{path} line {number}: scale {fields[0]} does not increase "
                                 f"past {previous[1]} of line {previous[0]}")
        scale.append(row[0])
        values.append(row[1::2])
        previous = (number, fields[0])

    if len(scale) < 2:
        raise ThresholdError(f"{path}: a single row, at least two are needed")
    return np.array(scale), np.array(values)


# Sweep segments

def monotonic_segments(sweep):
    """(direction, first, last) sample indices of each rising or falling run; a flat step joins its run."""
    segments = []
    for index, step in enumerate(np.sign(np.diff(sweep))):
        if step == 0:
            continue
        if segments and segments[-1][0] == step:
            segments[-1][2] = index + 1
        else:
            segments.append([int(step), index, index + 1])
    return [tuple(segment) for segment in segments]


def describe(direction, sweep):
    return f"{SEGMENT_NAMES[direction]} segment ({sweep[0] * 1e3:.3f} mV to {sweep[-1] * 1e3:.3f} mV)"


# Crossings

def crossing(name, direction, sweep, trace):
    """Sweep value at which trace crosses zero on one monotonic segment, rising with the input."""
    nonzero = np.flatnonzero(trace != 0)
    if nonzero.size == 0:
        raise ThresholdError(f"comparator {name}: zero over the whole {describe(direction, sweep)}")

    # crossings as (location, sign of the trace after it, in sample order)
    events = []
    signs = np.sign(trace[nonzero])
    if nonzero[0] > 0:
        events.append(((sweep[0] + sweep[nonzero[0] - 1]) / 2, signs[0]))
    for change in np.flatnonzero(signs[1:] != signs[:-1]):
        before, after = nonzero[change], nonzero[change + 1]
        if after == before + 1:
            slope = (sweep[after] - sweep[before]) / (trace[after] - trace[before])
            location = sweep[before] - trace[before] * slope
        else:
            # A run of exact zeros is taken as one crossing at its middle.
            location = (sweep[before + 1] + sweep[after - 1]) / 2
        events.append((location, signs[change + 1]))
    if nonzero[-1] < len(trace) - 1:
        events.append(((sweep[nonzero[-1] + 1] + sweep[-1]) / 2, -signs[-1]))

    if not events:
        raise ThresholdError(f"comparator {name}: no zero crossing on the {describe(direction, sweep)}")
    if len(events) > 1:
        raise ThresholdError(f"comparator {name}: {len(events)} zero crossings on the "
                             f"{describe(direction, sweep)}, one expected")
    location, sign_after = events[0]
    if sign_after != direction:
        raise ThresholdError(f"comparator {name}: the trace falls as the input rises "
                             f"(at {location * 1e3:.3f} mV on the {SEGMENT_NAMES[direction]} segment), "
                             "so its outputs are swapped")
    return float(location)


def find_thresholds(sweep, traces, names, max_lag=None):
    """One Threshold for each column of traces against the sweep; max_lag in volts."""
    sweep = np.asarray(sweep, dtype=float)
    traces = np.asarray(traces, dtype=float)
    if sweep.ndim != 1 or traces.ndim != 2 or traces.shape[0] != sweep.size:
        raise ThresholdError(f"traces of shape {traces.shape} do not match a sweep of {sweep.size} samples")
    if traces.shape[1] != len(names):
        raise ThresholdError(f"{traces.shape[1]} traces but {len(names)} names")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(traces))):
        raise ThresholdError("the sweep or the traces hold values that are not finite")

    segments = monotonic_segments(sweep)
    shape = tuple(direction for direction, _, _ in segments)
    if shape not in SWEEP_SHAPES:
        described = ", ".join(SEGMENT_NAMES[direction] for direction in shape) or "flat"
        raise ThresholdError(f"the sweep is {described}; expected one segment, or a rising and a falling one")

    results = []
    for column, name in enumerate(names):
        found = {}
        for direction, first, last in segments:
            span = slice(first, last + 1)
            found[direction] = crossing(name, direction, sweep[span], traces[span, column])
        up = found.get(RISING)
        down = found.get(FALLING)
        lag = (up - down) / 2 if up is not None and down is not None else 0.0
        if max_lag is not None and abs(lag) > max_lag:
            raise ThresholdError(f"comparator {name}: up and down crossings at {up * 1e3:.3f} mV and "
                                 f"{down * 1e3:.3f} mV lag by {abs(lag) * 1e3:.3f} mV, over the "
                                 f"{max_lag * 1e3:.3f} mV limit, so the ramp was not quasi-static")
        threshold = float(np.mean(list(found.values())))
        results.append(Threshold(name, up, down, threshold, lag))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m citadel_flash.thresholds")
    parser.add_argument("file", help="wrdata output: v(vd) then one latch differential per comparator")
    parser.add_argument("--count", type=int, default=15, help="comparators in the file")
    parser.add_argument("--max-lag-mv", type=float, help="largest half-difference of up and down crossings")
    args = parser.parse_args(argv)
    try:
        if args.count < 1:
            raise ThresholdError(f"--count {args.count}: at least one comparator is needed")
        _, values = read_wrdata(args.file, 1 + args.count)
        names = [f"c{index:02d}" for index in range(1, args.count + 1)]
        max_lag = None if args.max_lag_mv is None else args.max_lag_mv * 1e-3
        results = find_thresholds(values[:, 0], values[:, 1:], names, max_lag)
    except (ThresholdError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(f"threshold_{result.name}_mv = {result.threshold * 1e3:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
