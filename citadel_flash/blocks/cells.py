"""Which primitives draw each cell, with the sizes and nets taken from its schematic netlist."""

from ..magic import LayoutError
from ..primitives import CurrentMirror, DiffPair, DiffQuad, ResistorArray, Transistors, TransmissionGate
from .floorplan import Floorplan, Group, Stack


def _pick(subcircuit, *names):
    missing = [name for name in names if name not in subcircuit.members]
    if missing:
        raise LayoutError(f"{subcircuit.name}: the schematic has no device {', '.join(missing)} "
                          f"(it has {', '.join(sorted(subcircuit.members)) or 'none'})")
    return [subcircuit.members[name] for name in names]


def _stacked(primitives):
    """One primitive a tier, each in its own ring, bottom to top."""
    return Floorplan([[Group([primitive])] for primitive in primitives])


def _all_drawn(subcircuit, floorplan):
    if isinstance(floorplan, list):
        floorplan = _stacked(floorplan)
    primitives = floorplan.primitives()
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
    return floorplan


def prim_diffpair(subcircuit):
    a, b = _pick(subcircuit, "MA", "MB")
    return _all_drawn(subcircuit, [DiffPair("pair", a, b)])


def prim_mirror(subcircuit):
    reference, first, second = _pick(subcircuit, "MREF", "MOUT1", "MOUT2")
    return _all_drawn(subcircuit, [CurrentMirror("mirror", reference, [first, second])])


def prim_resarray(subcircuit):
    members = _pick(subcircuit, "R1", "R2", "R3")
    return _all_drawn(subcircuit, [ResistorArray("array", members, rail="VSS")])


def ladder(subcircuit):
    segments = _pick(subcircuit, *(f"R{index}" for index in range(1, 10)))
    return _all_drawn(subcircuit, [ResistorArray("ladder", segments, rail="VSS")])


def prim_guardring(subcircuit):
    nfet, pfet = _pick(subcircuit, "MN", "MP")
    return _all_drawn(subcircuit, [Transistors("ptap_ring", [nfet]), Transistors("ntap_ring", [pfet])])


def _transmission_gate(subcircuit, name, suffix=""):
    """MN and MP, with the dummies MNDI, MNDO, MPDI and MPDO where the schematic has any of them."""
    nfet, pfet = _pick(subcircuit, f"MN{suffix}", f"MP{suffix}")
    names = [f"{prefix}{suffix}" for prefix in ("MNDI", "MNDO", "MPDI", "MPDO")]
    dummies = _pick(subcircuit, *names) if any(device in subcircuit.members for device in names) else []
    return TransmissionGate(name, nfet, pfet, nfet_dummies=dummies[:2], pfet_dummies=dummies[2:])


def prim_tgate(subcircuit):
    gate = _transmission_gate(subcircuit, "tgate")
    return _all_drawn(subcircuit, Floorplan([[Group([gate.nmos]), Group([gate.pmos])]]))


def prim_tgate_sizes(subcircuit):
    """One gate a tier, each with its two halves side by side."""
    gates = [_transmission_gate(subcircuit, f"tgate{index}", str(index)) for index in (1, 2, 3, 4)]
    return _all_drawn(subcircuit, Floorplan([[Group([gate.nmos]), Group([gate.pmos])] for gate in gates]))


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


def comparator(subcircuit):
    """Tails and switches at the bottom, the latch with its drivers and loads beside it, the preamplifier on top.

    Every group holding a differential net is centred on the cell's axis or has a mirrored twin, so
    that side 1 and side 2 route as mirror images.
    """
    def pick(*names):
        return _pick(subcircuit, *names)

    tails = Transistors("tails", pick("MTC", "MLC"))
    switches = Transistors("switches", pick("MTS", "MLS"))
    latch_cross = DiffPair("latch_cross", *pick("MLX1", "MLX2"))
    # side 2 takes the row ends here and side 1 in the cross pair, so that each latch node has one
    # drain at a row end next to a dummy
    latch_input = DiffPair("latch_input", *pick("MLI2", "MLI1"))
    equaliser = Transistors("equaliser", pick("MEQ1", "MEQ2"))
    precharge1 = Transistors("precharge1", pick("MPR1"))
    precharge2 = Transistors("precharge2", pick("MPR2"), mirrored=True)
    cancel1 = Transistors("kickback_cancel1", pick("MN1"))
    cancel2 = Transistors("kickback_cancel2", pick("MN2"), mirrored=True)
    driver_n1 = Transistors("driver_n1", pick("MD2N1", "MD1N1"))
    driver_n2 = Transistors("driver_n2", pick("MD2N2", "MD1N2"), mirrored=True)
    driver_p1 = Transistors("driver_p1", pick("MD2P1", "MD1P1"))
    driver_p2 = Transistors("driver_p2", pick("MD2P2", "MD1P2"), mirrored=True)
    latch_res1 = ResistorArray("latch_load_res1", pick("RL1A", "RL1B"), rail="VSS")
    latch_res2 = ResistorArray("latch_load_res2", pick("RL2A", "RL2B"), rail="VSS", mirrored=True)
    preamp = DiffPair("preamp_pair", *pick("MPA1", "MPA2"))
    preamp_tail1 = Transistors("preamp_tail1", pick("MPTA"))
    preamp_tail2 = Transistors("preamp_tail2", pick("MPTB"), mirrored=True)
    gate_res1 = ResistorArray("preamp_gate_res1", pick("RPL1"), rail="VSS")
    gate_res2 = ResistorArray("preamp_gate_res2", pick("RPL2"), rail="VSS", mirrored=True)
    loads = DiffPair("preamp_load", *pick("MPL1", "MPL2"))
    bleeds = DiffPair("preamp_bleed", *pick("MPB1", "MPB2"))
    floorplan = Floorplan(
        tiers=[
            [Group([tails, switches])],
            [Group([cancel1, latch_input, cancel2])],
            [Stack([Group([driver_p1]), Group([driver_n1])]), Group([latch_cross]),
             Stack([Group([driver_p2]), Group([driver_n2])])],
            [Group([latch_res1]), Group([precharge1, equaliser, precharge2]), Group([latch_res2])],
            [Group([preamp_tail1]), Group([preamp]), Group([preamp_tail2])],
            [Group([gate_res1]), Group([loads]), Group([gate_res2])],
            [Group([bleeds])],
        ],
        twins=(("L1", "L2"), ("D1", "D2"), ("P1", "P2"), ("G1", "G2"), ("Q1", "Q2"), ("INP", "INN"),
               ("OUTP", "OUTN")),
        critical=("L1", "L2", "D1", "D2", "OUTP", "OUTN"),
        beside=("VDD", "VSS", "VBN", "VBP", "CLK", "CLKB", "EQB"))
    return _all_drawn(subcircuit, floorplan)


def _amplifier(subcircuit, prefix=""):
    """The ring groups of one interpolating amplifier, bottom to top; prefix names its instance."""
    def pick(*names):
        return _pick(subcircuit, *(prefix + name for name in names))

    tails = CurrentMirror(f"{prefix}tails", *pick("MT1A"), pick("MT1B", "MT2A", "MT2B"))
    bias = Transistors(f"{prefix}bias", pick("MTR", "MTB"))
    positive = DiffQuad(f"{prefix}positive", pick("MA1", "MA2"), pick("MA3", "MA4"))
    negative = DiffQuad(f"{prefix}negative", pick("MB1", "MB2"), pick("MB3", "MB4"))
    degeneration = ResistorArray(f"{prefix}degeneration", pick("RS1", "RS2"), rail="VSS")
    load_p = ResistorArray(f"{prefix}load_p", pick("RLP"), rail="VSS")
    load_n = ResistorArray(f"{prefix}load_n", pick("RLN"), rail="VSS", mirrored=True)
    return [Group([tails, bias]), Group([degeneration]), Group([load_p, positive, load_n]), Group([negative])]


def interp_amp(subcircuit):
    """Tails at the bottom, the degeneration resistors, the positive quad between its loads and the
    negative quad on top, right above the output buses.

    Each quad holds both pairs of its stage on one centroid, and every one of its buses spans the
    row, so the INP and INN sides route as mirror images of each other.
    """
    floorplan = Floorplan(
        tiers=[[group] for group in _amplifier(subcircuit)],
        twins=(("INP", "INN"), ("REFP", "REFN"), ("OUTP", "OUTN")),
        critical=("OUTP", "OUTN"),
        beside=("VDD", "VSS", "VBA"))
    return _all_drawn(subcircuit, floorplan)


def interp_array(subcircuit):
    """The ten amplifiers folded in two rows: k = -9 to -1 left to right below, k = 9 to 1 above.

    Amplifiers k and -k then sit above each other and share their two taps, and the network runs
    along the bottom row, up at the right end and back along the top row. Each amplifier carries
    the network resistors to its next neighbour in the chain on top of it.
    """
    columns = {}
    for index in range(10):
        groups = _amplifier(subcircuit, f"A{index}_")
        if index < 9:
            network = [ResistorArray(f"network_{side}{index}",
                                     _pick(subcircuit, f"R{side}A{index}", f"R{side}B{index}"), rail="VSS")
                       for side in "PN"]
            groups.append(Group(network))
        columns[index] = Stack(groups)
    floorplan = Floorplan(tiers=[[columns[index] for index in range(5)],
                                 [columns[index] for index in range(9, 4, -1)]],
                          beside=("VDD", "VSS", "VBA"))
    return _all_drawn(subcircuit, floorplan)


RECIPES = {
    "interp_amp": interp_amp,
    "interp_array": interp_array,
    "comparator": comparator,
    "ladder": ladder,
    "prim_diffpair": prim_diffpair,
    "prim_mirror": prim_mirror,
    "prim_resarray": prim_resarray,
    "prim_guardring": prim_guardring,
    "prim_tgate": prim_tgate,
    "prim_tgate_sizes": prim_tgate_sizes,
    "prim_pair_sizes": prim_pair_sizes,
    "prim_mirror_sizes": prim_mirror_sizes,
}
