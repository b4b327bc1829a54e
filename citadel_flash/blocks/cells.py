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


RECIPES = {
    "prim_diffpair": prim_diffpair,
    "prim_mirror": prim_mirror,
    "prim_resarray": prim_resarray,
    "prim_guardring": prim_guardring,
}
