"""Which primitives draw each cell, with the sizes and nets taken from its schematic netlist."""

from ..magic import LayoutError
from ..primitives import CurrentMirror, DiffPair, ResistorArray, Transistors


def _pick(subcircuit, *names):
    missing = [name for name in names if name not in subcircuit.members]
    if missing:
        raise LayoutError(f"{subcircuit.name}: the schematic has no device {', '.join(missing)} "
                          f"(it has {', '.join(sorted(subcircuit.members)) or 'none'})")
    return [subcircuit.members[name] for name in names]


def _all_drawn(subcircuit, primitives):
    drawn = [member.name for primitive in primitives for member in primitive.members]
    left = sorted(set(subcircuit.members) - set(drawn))
    if left:
        raise LayoutError(f"{subcircuit.name}: devices {', '.join(left)} belong to no primitive")
    twice = sorted({name for name in drawn if drawn.count(name) > 1})
    if twice:
        raise LayoutError(f"{subcircuit.name}: devices {', '.join(twice)} are drawn twice")
    if subcircuit.instances:
        raise LayoutError(f"{subcircuit.name}: subcell instances {', '.join(sorted(subcircuit.instances))} "
                          "are not drawn by this generator")
    return primitives


def prim_diffpair(subcircuit):
    a, b = _pick(subcircuit, "MA", "MB")
    return _all_drawn(subcircuit, [DiffPair("pair", a, b)])


def prim_mirror(subcircuit):
    reference, first, second = _pick(subcircuit, "MREF", "MOUT1", "MOUT2")
    return _all_drawn(subcircuit, [CurrentMirror("mirror", reference, [first, second])])


def prim_resarray(subcircuit):
    members = _pick(subcircuit, "R1", "R2", "R3")
    return _all_drawn(subcircuit, [ResistorArray("array", members, rail="VSS")])


def prim_guardring(subcircuit):
    nfet, pfet = _pick(subcircuit, "MN", "MP")
    return _all_drawn(subcircuit, [Transistors("ptap_ring", [nfet]), Transistors("ntap_ring", [pfet])])


def prim_pair_sizes(subcircuit):
    pairs = [DiffPair(f"pair{index}", *_pick(subcircuit, f"MA{index}", f"MB{index}")) for index in (1, 2, 3)]
    return _all_drawn(subcircuit, pairs)


def prim_mirror_sizes(subcircuit):
    mirrors = [
        CurrentMirror("mirror1", *_pick(subcircuit, "MREF1"), _pick(subcircuit, "MOUT1A", "MOUT1B")),
        CurrentMirror("mirror2", *_pick(subcircuit, "MREF2"), _pick(subcircuit, "MOUT2A", "MOUT2B")),
        CurrentMirror("mirror3", *_pick(subcircuit, "MREF3"), _pick(subcircuit, "MOUT3")),
        CurrentMirror("mirror4", *_pick(subcircuit, "MREF4"), _pick(subcircuit, "MOUT4")),
    ]
    return _all_drawn(subcircuit, mirrors)


def _by_size(name, members, kind=Transistors):
    """One row of each size: a row of unit devices takes one W and L."""
    sizes = []
    for member in members:
        size = (member.model, member.width, member.length)
        if size not in sizes:
            sizes.append(size)
    rows = []
    for index, size in enumerate(sizes):
        group = [member for member in members if (member.model, member.width, member.length) == size]
        rows.append(kind(f"{name}{index}" if len(sizes) > 1 else name, group))
    return rows


def _prefixed(subcircuit, *prefixes):
    """Devices whose names start with one of the prefixes, in name order."""
    found = sorted(name for name in subcircuit.members if name.startswith(prefixes))
    if not found:
        raise LayoutError(f"{subcircuit.name}: the schematic has no device named {' or '.join(prefixes)}...")
    return [subcircuit.members[name] for name in found]


def comparator(subcircuit):
    """Bottom to top: tails, preamplifier, its loads, latch, latch loads, drivers."""
    preamp = DiffPair("preamp_pair", *_pick(subcircuit, "MPA1", "MPA2"))
    loads = DiffPair("preamp_load", *_pick(subcircuit, "MPL1", "MPL2"))
    bleed = DiffPair("preamp_bleed", *_pick(subcircuit, "MPB1", "MPB2"))
    latch_input = DiffPair("latch_input", *_pick(subcircuit, "MLI1", "MLI2"))
    latch_cross = DiffPair("latch_cross", *_pick(subcircuit, "MLX1", "MLX2"))
    inductor_resistors = ResistorArray("preamp_gate_res", _prefixed(subcircuit, "RPL"), rail="VSS")
    latch_resistors = ResistorArray("latch_load_res", _prefixed(subcircuit, "RL"), rail="VSS")
    tails = _by_size("tails", _pick(subcircuit, "MPT", "MTC", "MLC"))
    switches = _by_size("switches", _pick(subcircuit, "MTS", "MLS", "MEQ"))
    first_n = _by_size("driver1_n", _prefixed(subcircuit, "MD1N"))
    first_p = _by_size("driver1_p", _prefixed(subcircuit, "MD1P"))
    second_n = _by_size("driver2_n", _prefixed(subcircuit, "MD2N"))
    second_p = _by_size("driver2_p", _prefixed(subcircuit, "MD2P"))
    rows = (tails + [preamp, loads, bleed, inductor_resistors, latch_input] + switches +
            [latch_cross, latch_resistors] + first_n + first_p + second_n + second_p)
    return _all_drawn(subcircuit, rows)


# Differential nets whose channel tracks get a supply track between them
APART = {"comparator": (("P1", "P2"), ("L1", "L2"), ("D1", "D2"), ("INP", "INN"))}

RECIPES = {
    "comparator": comparator,
    "prim_diffpair": prim_diffpair,
    "prim_mirror": prim_mirror,
    "prim_resarray": prim_resarray,
    "prim_guardring": prim_guardring,
    "prim_pair_sizes": prim_pair_sizes,
    "prim_mirror_sizes": prim_mirror_sizes,
}
