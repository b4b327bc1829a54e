"""Layout primitives: each draws unit devices through Magic's generators and states its matching intent."""

from dataclasses import dataclass

from ..magic import Device, LayoutError, MOS_MODELS, RES_MODELS
from .guardring import GuardRing
from .row import Unit, UnitRow, symmetric_sequence

# Longer rows fold into stacked sub-rows inside one ring
MAX_UNITS_PER_ROW = 16

__all__ = ["Cell", "CurrentMirror", "DiffPair", "DiffQuad", "GuardRing", "ResistorArray", "Transistors",
           "TransmissionGate", "TransmissionGateHalf", "Member", "symmetric_sequence"]


@dataclass
class Cell:
    """What a generator hands back: the Tcl script that draws it, its ports, its size and its intent."""

    name: str
    script: object
    ports: list
    size_um: tuple
    intent: dict


@dataclass(frozen=True)
class Member:
    """One schematic device that a primitive draws as m units in parallel, each of nf fingers.

    nets maps terminal names (d, g, s, b for a transistor; p, n for a resistor) to nets. width is
    the width of one finger.
    """

    name: str
    model: str
    width: float
    length: float
    units: int
    nets: tuple
    fingers: int = 1

    def net(self, terminal):
        return dict(self.nets)[terminal]

    def device(self):
        return Device(self.model, self.length, self.width, self.fingers)


def _check_units(member):
    if not isinstance(member.units, int) or isinstance(member.units, bool) or member.units < 1:
        raise LayoutError(f"{member.name}: unit count m = {member.units!r} must be a whole number of at least 1")


def fold_count(count, centroid):
    """Sub-rows for this many units: a centroid pattern folds only in two, as ABBA over BAAB."""
    folds = -(-count // MAX_UNITS_PER_ROW)
    if centroid:
        return 2 if folds > 1 and count % 2 == 0 else 1
    return folds


def centroid_sequence(primitive):
    """Common-centroid order of a primitive's members, folded as its unit count asks."""
    counts = {member.name: member.units for member in primitive.members}
    return symmetric_sequence(counts, f"{primitive.primitive} {primitive.name}",
                              fold_count(sum(counts.values()), centroid=True))


def centroid_offsets(sequence, folds, dummies, reference, mirrored=False):
    """Each group's centroid less the reference group's, in unit pitches across and sub-rows up.

    Zero for every group of a true common-centroid pattern. Read from the pattern that the primitive
    intends, folded and flanked by dummies as drawn, and never from the drawn row itself, so that the
    layout check compares the geometry with an independent claim.
    """
    size = -(-len(sequence) // folds)
    chunks = [sequence[start:start + size] for start in range(0, len(sequence), size)]
    sums = {}
    for level, chunk in enumerate(chunks):
        if mirrored:
            chunk = chunk[::-1]
        for position, group in enumerate(chunk, dummies):
            total = sums.setdefault(group, [0, 0, 0])
            total[0] += position
            total[1] += level
            total[2] += 1
    centroids = {group: (x / count, y / count) for group, (x, y, count) in sums.items()}
    origin = centroids[reference]
    return {group: [round(x - origin[0], 6), round(y - origin[1], 6)] for group, (x, y) in centroids.items()}


def member_nets(members):
    """Terminal nets of each member, as the layout check reads them."""
    return {member.name: dict(member.nets) for member in members}


def _ring_for(model):
    if model == "pfet_01v8_lvt":
        return "ntap"
    return "ptap"


class _TransistorRow:
    """Shared engine of the transistor primitives: groups placed on one common centroid."""

    primitive = "Transistors"

    # least dummies a side: matched rows end in a dummy, unmatched rows may go without
    min_dummies = 1
    one_width = True

    def __init__(self, name, members, dummies=1, mirrored=False):
        if not members:
            raise LayoutError(f"{name}: no devices given")
        if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < self.min_dummies:
            raise LayoutError(f"{name}: dummies = {dummies!r}; a {self.primitive} row ends in at least "
                              f"{self.min_dummies} dummy a side")
        models = {member.model for member in members}
        if len(models) != 1 or next(iter(models)) not in MOS_MODELS:
            raise LayoutError(f"{name}: devices must share one transistor model of {', '.join(MOS_MODELS)}, "
                              f"got {sorted(models)}")
        sizes = {(member.width if self.one_width else None, member.length) for member in members}
        if len(sizes) != 1:
            shared = "W and L" if self.one_width else "L"
            raise LayoutError(f"{name}: units of one row must share {shared}, got {sorted(sizes)}")
        for member in members:
            _check_units(member)
            member.device()
            if member.fingers % 2 and member.fingers > 1 and self.centroid:
                raise LayoutError(f"{name}: {member.name} has nf = {member.fingers}; the units of a "
                                  f"{self.primitive} interleave, so each is one finger or an even number "
                                  f"of fingers with the drain inside (use m = {member.units * member.fingers} "
                                  f"of nf = 1)")
        bodies = {member.net("b") for member in members}
        if len(bodies) != 1:
            raise LayoutError(f"{name}: devices of one ring must share one body net, got {sorted(bodies)}")
        self.name = name
        self.members = list(members)
        self.dummies = dummies
        self.mirrored = mirrored
        self.model = members[0].model
        self.rail = bodies.pop()
        self.ring_kind = _ring_for(self.model)
        self.sequence()

    def sequence(self):
        return centroid_sequence(self)

    centroid = True

    def folds(self):
        return fold_count(len(self.sequence()), self.centroid)

    def row(self):
        by_name = {member.name: member for member in self.members}
        units = []
        for index, name in enumerate(self.sequence()):
            member = by_name[name]
            device = member.device()
            # Neighbouring units mirror, drains outward: the drains of an ABBA pair then face a dummy or
            # their own net, never the other side's drain, which would couple the two outputs. A unit of
            # an even finger count keeps its drain inside, between its own sources.
            if device.fingers % 2 == 0 or index % 2:
                nets = {"left": member.net("s"), "right": member.net("d"), "gate": member.net("g")}
            else:
                nets = {"left": member.net("d"), "right": member.net("s"), "gate": member.net("g")}
            units.append(Unit(device, name, nets))
        return UnitRow(self.name, units, self.rail, self.ring_kind, self.folds(), self.dummies, self.mirrored,
                       balanced=self.centroid)

    def intent(self):
        return {
            "primitive": self.primitive,
            "name": self.name,
            "model": self.model,
            "unit": {"w": self.members[0].width, "l": self.members[0].length, "nf": self.members[0].fingers},
            "mirrored": self.mirrored,
            "groups": {member.name: member.units for member in self.members},
            "pattern": "".join(self._letters()),
            "folds": self.folds(),
            "dummies": self.dummies,
            "ring": self.ring_kind,
            "rail": self.rail,
            "centroid_offset": self._offsets(),
            "nets": member_nets(self.members),
            "fingers": {member.name: member.fingers for member in self.members},
        }

    def _offsets(self):
        if not self.centroid:
            return {}
        return centroid_offsets(self.sequence(), self.folds(), self.dummies, self.members[0].name, self.mirrored)

    def _letters(self):
        letters = {member.name: chr(ord("A") + index) for index, member in enumerate(self.members)}
        return [letters[name] for name in self.sequence()]


class DiffPair(_TransistorRow):
    """Two matched devices on a common source, common-centroid (ABBA...) with end dummies.

    A degenerated pair has a source of its own on each side, joined by its degeneration resistor.
    """

    primitive = "DiffPair"

    def __init__(self, name, a, b, dummies=1, degenerated=False):
        if a.units != b.units:
            raise LayoutError(f"{name}: sides have {a.units} and {b.units} units; a pair needs equal counts")
        if a.units % 2:
            raise LayoutError(f"{name}: {a.units} units a side cannot be common-centroid in one row; "
                              "use an even count")
        if degenerated and a.net("s") == b.net("s"):
            raise LayoutError(f"{name}: a degenerated pair has a source on each side, but both are {a.net('s')}")
        if not degenerated and a.net("s") != b.net("s"):
            raise LayoutError(f"{name}: sources {a.net('s')} and {b.net('s')} differ; a pair shares its source "
                              "unless it is degenerated")
        self.degenerated = degenerated
        super().__init__(name, [a, b], dummies)

    def intent(self):
        intent = super().intent()
        intent["degenerated"] = self.degenerated
        return intent


class DiffQuad(_TransistorRow):
    """Two pairs in one common-centroid row, so that all four devices share one centroid.

    This is the input stage of a differential-difference amplifier: one pair compares INP with
    REFP, the other INN with REFN, and their drains cross. Each pair has a source of its own,
    or both share one tail.
    """

    primitive = "DiffQuad"

    def __init__(self, name, first, second, dummies=1):
        members = [*first, *second]
        if len(first) != 2 or len(second) != 2:
            raise LayoutError(f"{name}: a quad takes two pairs of two devices")
        counts = {member.units for member in members}
        if len(counts) != 1:
            listed = ", ".join(f"{member.name} m={member.units}" for member in members)
            raise LayoutError(f"{name}: the four devices need equal unit counts, got {listed}")
        if members[0].units % 2:
            raise LayoutError(f"{name}: {members[0].units} units a device cannot be common-centroid in one row; "
                              "use an even count")
        for a, b in (first, second):
            if a.net("d") == b.net("d"):
                raise LayoutError(f"{name}: {a.name} and {b.name} both drain into {a.net('d')}; a pair's drains differ")
        super().__init__(name, members, dummies)


class CurrentMirror(_TransistorRow):
    """Reference and outputs on one gate and source net, interdigitated, ratio by unit count."""

    primitive = "CurrentMirror"

    def __init__(self, name, reference, outputs, dummies=1):
        if not outputs:
            raise LayoutError(f"{name}: a mirror needs at least one output")
        members = [reference] + list(outputs)
        gates = {member.net("g") for member in members}
        sources = {member.net("s") for member in members}
        if len(gates) != 1 or len(sources) != 1:
            raise LayoutError(f"{name}: mirror devices must share gate and source, got gates {sorted(gates)} "
                              f"and sources {sorted(sources)}")
        super().__init__(name, members, dummies)

    def intent(self):
        intent = super().intent()
        reference = self.members[0]
        intent["reference"] = reference.name
        intent["ratio"] = {member.name: member.units / reference.units for member in self.members[1:]}
        return intent


class Transistors(_TransistorRow):
    """Unmatched devices of one model and size sharing a row and a ring (switches, tails, inverters).

    Units are placed in the order given, each device's units side by side. A unit may have several
    fingers on shared diffusion, and the row needs no dummies.
    """

    centroid = False
    min_dummies = 0

    def __init__(self, name, members, dummies=0, mirrored=False):
        super().__init__(name, members, dummies, mirrored)

    def sequence(self):
        return [member.name for member in self.members for _ in range(member.units)]


class ResistorArray:
    """res_high_po units of one size in a row with an end dummy each side.

    Each member is one schematic resistor; its unit count m draws m units in parallel.
    Series chains come from the schematic's nets, one member a unit.
    """

    primitive = "ResistorArray"
    ring_kind = "ptap"

    def __init__(self, name, members, rail, dummies=1, centroid=False, mirrored=False):
        if not members:
            raise LayoutError(f"{name}: no resistors given")
        if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 1:
            raise LayoutError(f"{name}: dummies = {dummies!r}; every row ends in at least one dummy a side")
        sizes = {(member.model, member.length) for member in members}
        if len(sizes) != 1:
            raise LayoutError(f"{name}: units of one array must share model and L, got {sorted(sizes)}")
        for member in members:
            if member.model not in RES_MODELS:
                raise LayoutError(f"{name}: {member.name} is {member.model}, not a res_high_po unit")
            _check_units(member)
            member.device()
        self.name = name
        self.members = list(members)
        self.rail = rail
        self.dummies = dummies
        self.centroid = centroid
        self.mirrored = mirrored
        self.sequence()

    def sequence(self):
        if self.centroid:
            return centroid_sequence(self)
        return [member.name for member in self.members for _ in range(member.units)]

    def row(self):
        by_name = {member.name: member for member in self.members}
        device = self.members[0].device()
        units = []
        previous = {}
        for name in self.sequence():
            member = by_name[name]
            nets = {"top": member.net("p"), "bottom": member.net("n")}
            # turn a unit over so that a node it shares with its neighbour lands on the same side
            if nets["top"] == previous.get("bottom") or nets["bottom"] == previous.get("top"):
                nets = {"top": nets["bottom"], "bottom": nets["top"]}
            units.append(Unit(device, name, nets))
            previous = nets
        return UnitRow(self.name, units, self.rail, self.ring_kind, self.folds(), self.dummies, self.mirrored,
                       balanced=self.centroid)

    def folds(self):
        return fold_count(len(self.sequence()), self.centroid)

    def intent(self):
        return {
            "primitive": self.primitive,
            "name": self.name,
            "model": self.members[0].model,
            "unit": {"l": self.members[0].length},
            "groups": {member.name: member.units for member in self.members},
            "pattern": self.sequence(),
            "centroid": self.centroid,
            "centroid_offset": (centroid_offsets(self.sequence(), self.folds(), self.dummies,
                                                 self.members[0].name, self.mirrored) if self.centroid else {}),
            "nets": member_nets(self.members),
            "folds": self.folds(),
            "dummies": self.dummies,
            "ring": self.ring_kind,
            "rail": self.rail,
            "mirrored": self.mirrored,
        }


# built on the rows above
from .tgate import TransmissionGate, TransmissionGateHalf  # noqa: E402
