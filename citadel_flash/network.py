"""Resistor model of the interpolation network of interp_array: python3 -m citadel_flash.network"""

import argparse
import math
import numbers
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .sizing import _number, _positive

LSB_MV = 50.0

# Amplifiers and comparators
# Amplifier k crosses zero at k LSB, and comparator j reads the node at j - 8 LSB. The two
# outer amplifiers are the end dummies, whose own nodes and midpoints feed no comparator.
AMPLIFIERS = tuple(range(-9, 10, 2))
COMPARATORS = tuple(range(1, 16))
CENTRE_COMPARATOR = 8

GAIN = 2.0
RATIOS = (1.0, 2.0, 3.0)
DEFAULT_RATIO = 2.0


class Network(NamedTuple):
    positions: tuple
    crossings_mv: np.ndarray
    sensitivities: np.ndarray
    node_gains: np.ndarray


class Threshold(NamedTuple):
    comparator: int
    ideal_mv: float
    crossing_mv: float
    error_mv: float


class Averaging(NamedTuple):
    centre: float
    worst: float
    worst_comparator: int


class Difference(NamedTuple):
    comparator: int
    simulated_mv: float
    model_mv: float
    difference_mv: float


class CrossingsError(ValueError):
    """A crossings file that is missing or cannot be read."""


# Argument checks

def _amplifiers(amplifiers):
    if isinstance(amplifiers, (str, bytes)) or not hasattr(amplifiers, "__len__"):
        raise ValueError(f"amplifiers must be a sequence of whole numbers, got {amplifiers!r}")
    if len(amplifiers) < 2:
        raise ValueError(f"amplifiers must hold at least two, got {tuple(amplifiers)!r}")
    for k in amplifiers:
        if isinstance(k, bool) or not isinstance(k, numbers.Integral):
            raise ValueError(f"amplifiers must be whole numbers, got {k!r}")
    amplifiers = tuple(int(k) for k in amplifiers)
    if any(low >= high for low, high in zip(amplifiers, amplifiers[1:])):
        raise ValueError(f"amplifiers must be in increasing order without repeats, got {amplifiers!r}")
    return amplifiers


def _missing(missing, amplifiers):
    if isinstance(missing, (str, bytes)) or not hasattr(missing, "__iter__"):
        raise ValueError(f"missing must be a sequence of amplifiers, got {missing!r}")
    missing = tuple(missing)
    for k in missing:
        if isinstance(k, bool) or k not in amplifiers:
            raise ValueError(f"missing amplifier {k!r} is not in the set {amplifiers!r}")
    if set(amplifiers) <= set(missing):
        raise ValueError("every amplifier is missing, so nothing drives the network")
    return frozenset(missing)


def _offsets(offsets_mv, amplifiers):
    if offsets_mv is None:
        return np.zeros(len(amplifiers))
    if isinstance(offsets_mv, (str, bytes)) or not hasattr(offsets_mv, "__len__"):
        raise ValueError(f"offsets_mv must be a sequence of numbers, got {offsets_mv!r}")
    if len(offsets_mv) != len(amplifiers):
        raise ValueError(f"offsets_mv has {len(offsets_mv)} values for {len(amplifiers)} amplifiers")
    return np.array([_number(f"offset of amplifier {k}", value) for k, value in zip(amplifiers, offsets_mv)])


# Nodal solution

def node_positions(amplifiers=AMPLIFIERS):
    """Ideal crossing of every network node in LSB, amplifier outputs and midpoints in turn."""
    amplifiers = _amplifiers(amplifiers)
    positions = []
    for low, high in zip(amplifiers, amplifiers[1:]):
        positions += [low, (low + high) / 2]
    return tuple(positions + [amplifiers[-1]])


def solve(ratio, gain=GAIN, amplifiers=AMPLIFIERS, missing=(), offsets_mv=None):
    """Zero crossing of every node of the interpolation network, in mV of differential input.

    citadel-flash architecture, section Blocks (interp_array): amplifier k is a source
    gain * (Vin - k * 50 mV - offset) behind its load R_L, and each pair of neighbouring outputs
    is joined by two equal resistors Ri whose midpoint is a node of its own. ratio is 2 Ri / R_L.
    A missing amplifier takes its source and load along, and its output node stays on the
    resistors. offsets_mv holds one input-referred offset for each amplifier, missing or not.

    sensitivities[n, m] is the shift of node n's crossing for 1 mV of offset in amplifier m.
    Every row sums to one. node_gains is each node's dV/dVin, which in this linear model equals
    gain at every node, so the crossings do not depend on gain.
    """
    ratio = _positive("ratio", ratio)
    gain = _positive("gain", gain)
    amplifiers = _amplifiers(amplifiers)
    missing = _missing(missing, amplifiers)
    offsets = _offsets(offsets_mv, amplifiers)

    # conductances with R_L = 1
    size = 2 * len(amplifiers) - 1
    conductance = np.zeros((size, size))
    drive = np.zeros((size, len(amplifiers)))
    interpolation = 2 / ratio
    for index, k in enumerate(amplifiers):
        node = 2 * index
        if k not in missing:
            conductance[node, node] += 1.0
            drive[node, index] = 1.0
        if node + 2 < size:
            for left, right in ((node, node + 1), (node + 1, node + 2)):
                conductance[left, left] += interpolation
                conductance[right, right] += interpolation
                conductance[left, right] -= interpolation
                conductance[right, left] -= interpolation

    # node voltage is gain * weights @ (Vin - zero crossing of each source)
    weights = np.linalg.solve(conductance, drive)
    sources_mv = np.array(amplifiers) * LSB_MV + offsets
    node_gains = gain * weights.sum(axis=1)
    at_zero_input = -gain * weights @ sources_mv
    return Network(
        positions=node_positions(amplifiers),
        crossings_mv=-at_zero_input / node_gains,
        sensitivities=weights / weights.sum(axis=1, keepdims=True),
        node_gains=node_gains,
    )


def _comparator_nodes(network):
    nodes = []
    for comparator in COMPARATORS:
        position = comparator - CENTRE_COMPARATOR
        if position not in network.positions:
            raise ValueError(f"the network has no node at {position} LSB for comparator {comparator}")
        nodes.append(network.positions.index(position))
    return nodes


# Comparator thresholds

def thresholds(ratio, gain=GAIN, amplifiers=AMPLIFIERS, missing=(), offsets_mv=None):
    """Crossing of comparators 1 to 15 and its error against the ideal (j - 8) x 50 mV.

    citadel-flash architecture, section Blocks. The arguments are those of solve, and the
    network must hold a node at every comparator's ideal position.
    """
    network = solve(ratio, gain, amplifiers, missing, offsets_mv)
    result = []
    for comparator, node in zip(COMPARATORS, _comparator_nodes(network)):
        ideal = (comparator - CENTRE_COMPARATOR) * LSB_MV
        crossing = float(network.crossings_mv[node])
        result.append(Threshold(comparator, ideal, crossing, crossing - ideal))
    return result


def end_pull(ratio, gain=GAIN, amplifiers=AMPLIFIERS, missing=(), offsets_mv=None):
    """Error of comparator 1 in mV, positive toward the centre.

    Design review of the front-end plan, finding L2: one dummy a side leaves about 23.6, 9.8
    and 5.5 mV for ratios 1, 2 and 3.
    """
    return thresholds(ratio, gain, amplifiers, missing, offsets_mv)[0].error_mv


def missing_dummy_shift(ratio, gain=GAIN, amplifiers=AMPLIFIERS):
    """Error of comparator 1 in mV, from its ideal, with the lowest amplifier (the dummy) missing.

    Design review of the front-end plan, finding L3: about 61.8, 36.6 and 26.4 mV for
    ratios 1, 2 and 3. The part that the missing dummy adds is this less end_pull.
    """
    amplifiers = _amplifiers(amplifiers)
    return end_pull(ratio, gain, amplifiers, missing=(amplifiers[0],))


# Offset averaging

def averaging_factors(ratio, gain=GAIN, amplifiers=AMPLIFIERS, missing=()):
    """Factor on one amplifier's offset sigma at each comparator threshold, comparators 1 to 15.

    citadel-flash architecture, section Budgets (offset): the amplifiers' share is cut by
    averaging between neighbouring outputs. With equal independent sigmas at every amplifier,
    comparator j sees sigma times the root sum of squares of its sensitivities.
    """
    network = solve(ratio, gain, amplifiers, missing)
    return tuple(float(np.sqrt(np.sum(network.sensitivities[node] ** 2)))
                 for node in _comparator_nodes(network))


def largest(values):
    """Index and value of the largest of values; the first of equal values wins.

    Values within one part in 1e9 of the largest count as equal, so that the mirror images of a
    symmetric network, which differ in the last bits, name the lower comparator.
    """
    values = [float(value) for value in values]
    if not values:
        raise ValueError("largest needs at least one value")
    top = max(values)
    index = next(position for position, value in enumerate(values) if value >= top - 1e-9 * abs(top))
    return index, values[index]


def averaging(ratio, gain=GAIN, amplifiers=AMPLIFIERS, missing=()):
    """Averaging factor of the centre comparator and of the worst one, with its number."""
    factors = averaging_factors(ratio, gain, amplifiers, missing)
    index, worst = largest(factors)
    return Averaging(centre=factors[CENTRE_COMPARATOR - 1], worst=worst, worst_comparator=COMPARATORS[index])


# Simulated crossings

def read_crossings(path):
    """The 15 crossings in mV of a text file, comparator 1 first.

    Values are separated by commas or white space and may span lines. Blank lines and text
    after # are skipped.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = error.strerror if isinstance(error, OSError) else "not a text file"
        raise CrossingsError(f"{path}: cannot be read ({reason})") from error

    values = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        for field in line.split(","):
            words = field.split()
            if not words:
                raise CrossingsError(f"{path} line {number}: empty field between commas")
            for word in words:
                try:
                    value = float(word)
                except ValueError:
                    raise CrossingsError(f"{path} line {number}: {word!r} is not a number") from None
                if not math.isfinite(value):
                    raise CrossingsError(f"{path} line {number}: {word!r} is not a finite crossing")
                values.append(value)
    if len(values) != len(COMPARATORS):
        raise CrossingsError(f"{path}: {len(values)} crossings, expected {len(COMPARATORS)}")
    return tuple(values)


def compare(simulated_mv, ratio, gain=GAIN, amplifiers=AMPLIFIERS, missing=(), offsets_mv=None):
    """Simulated crossings of comparators 1 to 15 less the model's, in mV."""
    if isinstance(simulated_mv, (str, bytes)) or not hasattr(simulated_mv, "__len__"):
        raise ValueError(f"simulated_mv must be a sequence of numbers, got {simulated_mv!r}")
    if len(simulated_mv) != len(COMPARATORS):
        raise ValueError(f"simulated_mv has {len(simulated_mv)} values, expected {len(COMPARATORS)}")
    simulated = [_number(f"simulated crossing {comparator}", value)
                 for comparator, value in zip(COMPARATORS, simulated_mv)]

    model = thresholds(ratio, gain, amplifiers, missing, offsets_mv)
    return [Difference(threshold.comparator, value, threshold.crossing_mv, value - threshold.crossing_mv)
            for threshold, value in zip(model, simulated)]


# Command line

def summary_lines(ratios):
    lines = ["ratio  end_pull_mv  missing_dummy_mv  averaging_centre  averaging_worst  worst_comparator"]
    for ratio in ratios:
        factors = averaging(ratio)
        lines.append(f"{ratio:<5g}  {end_pull(ratio):11.2f}  {missing_dummy_shift(ratio):16.2f}  "
                     f"{factors.centre:16.3f}  {factors.worst:15.3f}  {factors.worst_comparator:16d}")
    return lines


def comparison_lines(path, ratio):
    differences = compare(read_crossings(path), ratio)
    lines = [f"comparator  simulated_mv  model_mv  difference_mv  (ratio {ratio:g})"]
    for row in differences:
        lines.append(f"{row.comparator:10d}  {row.simulated_mv:12.2f}  {row.model_mv:8.2f}  {row.difference_mv:13.2f}")
    index, size = largest(abs(row.difference_mv) for row in differences)
    lines.append(f"largest difference {size:.2f} mV at comparator {differences[index].comparator}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m citadel_flash.network")
    parser.add_argument("--ratio", type=float, nargs="+", help="2 Ri / R_L, one or more values")
    parser.add_argument("--compare", metavar="FILE", help="simulated crossings of comparators 1 to 15 in mV")
    args = parser.parse_args(argv)
    try:
        if args.compare is None:
            lines = summary_lines(args.ratio or RATIOS)
        else:
            ratios = args.ratio or [DEFAULT_RATIO]
            if len(ratios) != 1:
                raise ValueError(f"--compare takes one ratio, got {len(ratios)}")
            lines = comparison_lines(args.compare, ratios[0])
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
