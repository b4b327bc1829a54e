"""A row of generated unit devices with its buses, dummies and guard ring."""

from dataclasses import dataclass

from ..magic import Device, LayoutError, Rect, units
from .guardring import GuardRing

# Pitches and clearances in internal units (5 nm)
DEVICE_GAP = {"nfet_01v8_lvt": units(0.4), "pfet_01v8_lvt": units(0.4)}
RESISTOR_GAP = units(0.8)
VIA1 = units(0.26)
BUS_HEIGHT = units(0.26)
BUS_PITCH = units(0.5)
BUS_CLEAR = units(0.4)
METAL1_END = units(0.05)
SUB_ROW_GAP = units(0.6)
BUS_END = units(0.1)


@dataclass
class Unit:
    """One unit of a row: a device, the group it belongs to and the nets of its terminals."""

    device: Device
    group: str
    nets: dict
    dummy: bool = False


@dataclass
class Bus:
    """A metal2 bus of one net, spanning the terminals it joins; the block router taps it anywhere."""

    net: str
    rect: Rect
    reach: tuple = None


@dataclass
class PlacedRow:
    outline: Rect
    buses: list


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


def middle_out(nets, counts):
    """Bus order with the most used net in the middle, so that it sits between a pair's halves."""
    if len(nets) < 3:
        return nets
    busiest = max(nets, key=lambda net: (counts.get(net, 0), -nets.index(net)))
    rest = [net for net in nets if net != busiest]
    half = len(rest) // 2
    return rest[:half] + [busiest] + rest[half:]


def terminal_net(nets, terminal, fingers=1):
    """The net of a device terminal: the stripes of a multi-finger device alternate left and right nets."""
    if terminal.startswith("gate"):
        return nets["gate"]
    if terminal in ("top", "bottom"):
        return nets[terminal]
    index = {"left": 0, "right": fingers}.get(terminal)
    if index is None:
        index = int(terminal[2:])
    return nets["left"] if index % 2 == 0 else nets["right"]


def is_lower(terminal):
    return terminal.startswith("gate") or terminal == "bottom"


class UnitRow:
    """Draws units left to right in one or more stacked sub-rows, with their buses.

    Each sub-row ends in dummies on both sides (when the row has them), tied to the rail on a bus
    of their own. The ring around the row is drawn by the block that places it, so that rows of one
    well type can share one. A mirrored row is the same row read right to left, buses at the same
    heights, so that a twin drawn mirrored is its exact mirror image.
    """

    def __init__(self, name, units_in_row, rail, ring_kind, folds=1, dummies=1, mirrored=False, balanced=False):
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
        self.mirrored = mirrored
        self.balanced = balanced

    def sub_rows(self):
        """The units of each sub-row, bottom first, with the dummies added at both ends, as drawn."""
        size = -(-len(self.units) // self.folds)
        chunks = [self.units[start:start + size] for start in range(0, len(self.units), size)]
        dummy = Unit(self.units[0].device, "dummy", {}, dummy=True)
        rows = [[dummy] * self.dummies + chunk + [dummy] * self.dummies for chunk in chunks]
        if self.mirrored:
            rows = [[_mirror(unit) for unit in reversed(row)] for row in rows]
        return rows

    def _bus_order(self, chunk, side):
        """Nets of the upper or lower buses, read from the row as the schematic orders it."""
        if self.mirrored:
            chunk = [_mirror(unit) for unit in reversed(chunk)]
        nets = []
        counts = {}
        for unit in chunk:
            if unit.dummy:
                continue
            for terminal, net in unit.nets.items():
                if is_lower(terminal) != (side == "lower"):
                    continue
                if net not in nets:
                    nets.append(net)
                counts[net] = counts.get(net, 0) + 1
        if any(unit.dummy for unit in chunk) and side == "lower":
            if self.rail not in nets:
                nets.append(self.rail)
            # the quiet rail goes between two gate buses, to keep a pair's gates apart
            counts[self.rail] = len(chunk) + 1
        return middle_out(nets, counts)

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

        upper_nets = self._bus_order(chunk, "upper")
        lower_nets = self._bus_order(chunk, "lower")
        row_top = max(shape.terminals[name].y2 for _, shape, _ in placements
                      for name in shape.terminals if not is_lower(name))
        row_bottom = min(shape.terminals[name].y1 for _, shape, _ in placements
                         for name in shape.terminals if is_lower(name))
        upper_y = {net: row_top + BUS_CLEAR + index * BUS_PITCH for index, net in enumerate(upper_nets)}
        lower_y = {net: row_bottom - BUS_CLEAR - BUS_HEIGHT - index * BUS_PITCH
                   for index, net in enumerate(lower_nets)}
        return {
            "placements": placements,
            "upper": upper_y,
            "lower": lower_y,
            "top": max(upper_y.values(), default=row_top) + BUS_HEIGHT,
            "bottom": min(lower_y.values(), default=row_bottom),
            "left": min(x + shape.outline.x1 for _, shape, x in placements),
            "right": max(x + shape.outline.x2 for _, shape, x in placements),
        }

    def measure(self, shapes):
        """Width and height of the row, buses included, without a ring."""
        layouts, offsets = self._stack(shapes)
        left = min(layout["left"] for layout in layouts)
        right = max(layout["right"] for layout in layouts)
        return right - left, layouts[-1]["top"] + offsets[-1] - layouts[0]["bottom"]

    def _stack(self, shapes):
        layouts = [self._layout(chunk, shapes) for chunk in self.sub_rows()]
        offsets = []
        y = 0
        for index, layout in enumerate(layouts):
            offset = y - layout["bottom"] if index else 0
            offsets.append(offset)
            y = layout["top"] + offset + SUB_ROW_GAP
        return layouts, offsets

    def draw(self, script, origin, shapes):
        """Paint the row with the lower-left corner of its extent at origin; returns outline and buses."""
        layouts, offsets = self._stack(shapes)
        left = min(layout["left"] for layout in layouts)
        bottom = layouts[0]["bottom"]
        dx = origin[0] - left
        dy = origin[1] - bottom
        right = max(layout["right"] for layout in layouts) + dx
        top = layouts[-1]["top"] + offsets[-1] + dy

        buses = []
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
                    pads = {"gate": self._strap_dummy(script, terminals, unit.device.is_mos)}
                    nets = {"gate": self.rail}
                else:
                    pads = terminals
                    nets = {name: terminal_net(unit.nets, name, unit.device.fingers) for name in terminals}
                for terminal, net in nets.items():
                    pad = pads[terminal]
                    lower = is_lower(terminal)
                    bus = (layout["lower"] if lower else layout["upper"])[net] + shift
                    via = Rect(pad.cx - VIA1 // 2, bus, pad.cx - VIA1 // 2 + VIA1, bus + VIA1)
                    if lower:
                        script.paint("metal1", Rect(pad.x1, via.y1 - METAL1_END, pad.x2, pad.y2))
                    else:
                        script.paint("metal1", Rect(pad.x1, pad.y1, pad.x2, via.y2 + METAL1_END))
                    script.paint("metal1", Rect(via.x1, via.y1 - METAL1_END, via.x2, via.y2 + METAL1_END))
                    script.paint("via1", via)
                    span = bus_span.setdefault((lower, net), [via.x1, via.x2, bus])
                    span[0] = min(span[0], via.x1)
                    span[1] = max(span[1], via.x2)
            if self.balanced:
                # A common-centroid row taps each group from both ends: every signal bus of a side
                # spans the whole row, so that the two halves of a pair see buses of one length.
                for lower in (False, True):
                    spans = [span for (side, net), span in bus_span.items() if side == lower and net != self.rail]
                    if spans:
                        start, end = min(span[0] for span in spans), max(span[1] for span in spans)
                        for (side, net), span in bus_span.items():
                            if side == lower and net != self.rail:
                                span[0], span[1] = start, end
            for (_, net), (start, end, bus) in bus_span.items():
                rect = Rect(start - BUS_END, bus, end + BUS_END, bus + BUS_HEIGHT)
                script.paint("metal2", rect)
                # the bus may grow along its own track anywhere over the row
                buses.append(Bus(net, rect, (origin[0], right)))
        return PlacedRow(outline=Rect(origin[0], origin[1], right, top), buses=buses)

    def _strap_dummy(self, script, terminals, is_mos):
        """Join every terminal of a dummy on one metal1 plate; returns the pad that reaches the rail bus."""
        if is_mos:
            stripes = [rect for name, rect in terminals.items() if not is_lower(name)]
            gates = [rect for name, rect in terminals.items() if is_lower(name)]
            plate = Rect(min(rect.x1 for rect in stripes), min(rect.y1 for rect in gates),
                         max(rect.x2 for rect in stripes), max(rect.y2 for rect in stripes))
            script.paint("metal1", plate)
            gate = gates[0]
            return Rect(gate.x1, plate.y1, gate.x2, gate.y2)
        top, bottom = terminals["top"], terminals["bottom"]
        script.paint("metal1", top)
        script.paint("metal1", bottom)
        # both ends of a resistor dummy reach the rail through one strip along its body
        left = max(top.x1, bottom.x1)
        script.paint("metal1", Rect(left, bottom.y1, left + units(0.23), top.y2))
        return bottom


def _mirror(unit):
    """A unit as seen in a mirror: a device of an odd finger count changes its source and drain sides."""
    if unit.dummy or not unit.device.is_mos or unit.device.fingers % 2 == 0:
        return unit
    nets = dict(unit.nets)
    nets["left"], nets["right"] = nets["right"], nets["left"]
    return Unit(unit.device, unit.group, nets, unit.dummy)
