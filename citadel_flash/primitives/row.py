"""A row of generated unit devices with its buses, dummies and guard ring."""

from dataclasses import dataclass

from ..magic import Device, LayoutError, Rect, units
from .guardring import GuardRing

# Pitches and clearances in internal units (5 nm)
DEVICE_GAP = {"nfet_01v8_lvt": units(0.4), "pfet_01v8_lvt": units(0.4)}
RESISTOR_GAP = units(0.8)
VIA1 = units(0.26)
BUS_HEIGHT = units(0.26)
BUS_PITCH = units(0.8)
BUS_CLEAR = units(0.4)
RING_CLEAR = units(0.5)
EXIT = units(0.6)
METAL1_END = units(0.05)
SUB_ROW_GAP = units(0.6)
LOWER = ("gate", "bottom")


@dataclass
class Unit:
    """One unit of a row: a device, the group it belongs to and the nets of its terminals."""

    device: Device
    group: str
    nets: dict
    dummy: bool = False


@dataclass
class Exit:
    """A metal2 bus end at the right edge of a row, for the block router."""

    net: str
    rect: Rect


@dataclass
class PlacedRow:
    outline: Rect
    exits: list
    well: Rect = None


def symmetric_sequence(counts, owner="row", folds=1):
    """Order unit groups so that every group's centroid sits at the row centre.

    counts maps a group name to its unit count. One odd group takes the centre position. Two odd
    groups take the two middle positions, the closest their centroids can come (half a pitch over
    each group's count from the centre), and the primitive states that offset in its intent.
    With folds = 2 the order is read as two sub-rows, bottom then top, each unit of the bottom row
    mirrored through the array's centre onto one of the same group in the top row.
    """
    if folds not in (1, 2):
        raise LayoutError(f"{owner}: a common-centroid pattern folds in one or two sub-rows, not {folds}")
    if not counts:
        raise LayoutError(f"{owner}: a row needs at least one group")
    for name, count in counts.items():
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise LayoutError(f"{owner}: group {name} has {count} units; a unit count must be a whole number "
                              "of at least 1")
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 2:
        listed = ", ".join(f"{name} m={counts[name]}" for name in odd)
        raise LayoutError(f"{owner}: unit counts {listed} are odd in {len(odd)} groups; a row centres at most "
                          "two odd groups, so make all but two of these counts even")
    remaining = {name: count // 2 for name, count in counts.items()}
    left = []
    while any(remaining.values()):
        for name in counts:
            if remaining[name]:
                left.append(name)
                remaining[name] -= 1
    if folds == 1:
        return left + odd + left[::-1]
    if len(odd) == 1:
        raise LayoutError(f"{owner}: {sum(counts.values())} units cannot fold in two sub-rows of equal length")
    if not odd:
        return left + left[::-1]

    # the two odd units take the slots next to the array's centre, one in each sub-row
    middle = len(left) // 2
    bottom = left[:middle] + [odd[0]] + left[middle:]
    top = left[:middle] + [odd[1]] + left[middle:]
    return bottom + top[::-1]


def middle_out(nets, placements):
    """Bus order with the most used net in the middle, so that it sits between a pair's halves."""
    if len(nets) < 3:
        return nets
    uses = {net: sum(list(unit.nets.values()).count(net) for unit, _, _ in placements) for net in nets}
    busiest = max(nets, key=lambda net: (uses[net], -nets.index(net)))
    rest = [net for net in nets if net != busiest]
    half = len(rest) // 2
    return rest[:half] + [busiest] + rest[half:]


class UnitRow:
    """Draws units left to right in one or more stacked sub-rows inside one ring.

    Each sub-row ends in dummies on both sides and has its own buses above and below.
    """

    def __init__(self, name, units_in_row, rail, ring_kind, folds=1, dummies=1):
        if not units_in_row:
            raise LayoutError(f"row {name} has no units")
        kinds = {unit.device.model for unit in units_in_row}
        if len(kinds) != 1:
            raise LayoutError(f"row {name} mixes device models {sorted(kinds)}; one row takes one model")
        if not isinstance(folds, int) or folds < 1 or folds > len(units_in_row):
            raise LayoutError(f"row {name}: {folds} folds for {len(units_in_row)} units")
        self.name = name
        self.units = units_in_row
        self.rail = rail
        self.model = units_in_row[0].device.model
        self.ring = GuardRing(ring_kind)
        self.folds = folds
        self.dummies = dummies

    def sub_rows(self):
        """The units of each sub-row, bottom first, with the dummies added at both ends."""
        size = -(-len(self.units) // self.folds)
        chunks = [self.units[start:start + size] for start in range(0, len(self.units), size)]
        dummy = Unit(self.units[0].device, "dummy", {}, dummy=True)
        return [[dummy] * self.dummies + chunk + [dummy] * self.dummies for chunk in chunks]

    def _layout(self, chunk, shapes):
        """Unit positions and bus heights of one sub-row, relative to its first device origin."""
        is_mos = chunk[0].device.is_mos
        gap = DEVICE_GAP.get(self.model, RESISTOR_GAP)
        placements = []
        x = 0
        for index, unit in enumerate(chunk):
            shape = shapes[unit.device]
            body = shape.diffusion if is_mos else shape.outline
            if index:
                x += -body.x1
            placements.append((unit, shape, x))
            x += body.x2 + gap

        upper_nets, lower_nets = [], []
        for unit, _, _ in placements:
            if unit.dummy:
                continue
            for terminal, net in unit.nets.items():
                target = lower_nets if terminal in LOWER else upper_nets
                if net not in target:
                    target.append(net)

        upper_nets = middle_out(upper_nets, placements)
        lower_nets = middle_out(lower_nets, placements)

        row_top = max(shape.terminals[name].y2 for _, shape, _ in placements
                      for name in shape.terminals if name not in LOWER)
        row_bottom = min(shape.terminals[name].y1 for _, shape, _ in placements
                         for name in shape.terminals if name in LOWER)
        upper_y = {net: row_top + BUS_CLEAR + index * BUS_PITCH for index, net in enumerate(upper_nets)}
        lower_y = {net: row_bottom - BUS_CLEAR - BUS_HEIGHT - index * BUS_PITCH
                   for index, net in enumerate(lower_nets)}
        return {
            "placements": placements,
            "upper": upper_y,
            "lower": lower_y,
            "middle": (row_top + row_bottom) // 2,
            "top": max(upper_y.values(), default=row_top) + BUS_HEIGHT,
            "bottom": min(lower_y.values(), default=row_bottom),
            "left": min(x + shape.outline.x1 for _, shape, x in placements),
            "right": max(x + shape.outline.x2 for _, shape, x in placements),
        }

    def draw(self, script, origin, shapes):
        """Paint the row with its lower-left corner at origin; returns the outline and bus exits."""
        is_mos = self.units[0].device.is_mos
        layouts = [self._layout(chunk, shapes) for chunk in self.sub_rows()]

        # stack the sub-rows, bottom first
        offsets = []
        y = 0
        for index, layout in enumerate(layouts):
            offset = y - layout["bottom"] if index else 0
            offsets.append(offset)
            y = layout["top"] + offset + SUB_ROW_GAP
        left = min(layout["left"] for layout in layouts)
        right = max(layout["right"] for layout in layouts)
        bottom = layouts[0]["bottom"]
        top = layouts[-1]["top"] + offsets[-1]
        ring_inner = Rect(left - RING_CLEAR, bottom - RING_CLEAR, right + RING_CLEAR, top + RING_CLEAR)
        ring_outer = self.ring.outer(ring_inner)

        # shift so that the ring's outer corner sits at origin
        dx = origin[0] - ring_outer.x1
        dy = origin[1] - ring_outer.y1
        ring_inner = ring_inner.moved(dx, dy)
        edge = ring_outer.x2 + dx + EXIT

        exits = []
        count = 0
        for layout, offset in zip(layouts, offsets):
            shift = dy + offset
            bus_span = {}
            for unit, shape, x in layout["placements"]:
                device_origin = (x + dx, shift)
                script.device(unit.device, f"{self.name}_{count}", device_origin, shape)
                count += 1
                terminals = {name: rect.moved(*device_origin) for name, rect in shape.terminals.items()}
                if unit.dummy:
                    self._strap_dummy(script, terminals, ring_inner, is_mos)
                    continue
                for terminal, net in unit.nets.items():
                    pad = terminals[terminal]
                    lower = terminal in LOWER
                    bus = (layout["lower"] if lower else layout["upper"])[net] + shift
                    via = Rect(pad.cx - VIA1 // 2, bus, pad.cx - VIA1 // 2 + VIA1, bus + VIA1)
                    if lower:
                        script.paint("metal1", Rect(pad.x1, via.y1 - METAL1_END, pad.x2, pad.y2))
                    else:
                        script.paint("metal1", Rect(pad.x1, pad.y1, pad.x2, via.y2 + METAL1_END))
                    script.paint("metal1", Rect(via.x1, via.y1 - METAL1_END, via.x2, via.y2 + METAL1_END))
                    script.paint("via1", via)
                    span = bus_span.setdefault((lower, net), [via.x1, bus])
                    span[0] = min(span[0], via.x1)
            for (_, net), (start, bus) in bus_span.items():
                rect = Rect(start - units(0.1), bus, edge, bus + BUS_HEIGHT)
                script.paint("metal2", rect)
                exits.append(Exit(net, rect))

        # ring, tied to the rail on its right side
        ring_exit = self.ring.draw(script, ring_inner, edge, layouts[0]["middle"] + dy)
        exits.append(Exit(self.rail, ring_exit))
        outline = Rect(origin[0], origin[1], edge, ring_outer.y2 + dy)
        well = None
        if self.ring.kind == "ntap":
            well = self.ring.well(ring_inner)
            script.paint("nwell", well)
        return PlacedRow(outline=outline, exits=exits, well=well)

    def _strap_dummy(self, script, terminals, ring_inner, is_mos):
        """Tie every terminal of a dummy to the ring's metal1, which is the rail."""
        if is_mos:
            plate = Rect(terminals["left"].x1, terminals["gate"].y1, terminals["right"].x2, terminals["left"].y2)
            script.paint("metal1", plate)
            self._to_ring(script, plate, ring_inner)
            return
        for name in ("top", "bottom"):
            pad = terminals[name]
            script.paint("metal1", pad)
            self._to_ring(script, pad, ring_inner)

    def _to_ring(self, script, rect, ring_inner):
        height = Rect(rect.x1, rect.cy - units(0.12), rect.x2, rect.cy + units(0.12))
        if rect.cx < ring_inner.cx:
            script.paint("metal1", Rect(ring_inner.x1 - units(0.1), height.y1, rect.x2, height.y2))
        else:
            script.paint("metal1", Rect(rect.x1, height.y1, ring_inner.x2 + units(0.1), height.y2))
