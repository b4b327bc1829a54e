"""Places primitives in two dimensions from a cell's floorplan and routes their nets locally.

Tiers stack bottom to top, and each holds ring groups side by side, centred on the cell's axis. A
net is joined by one metal3 riser where its metal2 buses overlap, otherwise by a metal3 spine that
each bus reaches along its own track or by a short metal4 jog, so no route leaves the area that its
devices span. Supply and bias nets may run on spines beside the cell instead.
"""

from dataclasses import dataclass, field

from ..magic import LayoutError, Rect, Script, micrometres, probe, units
from ..primitives import Cell, GuardRing

RING_CLEAR = units(0.5)
ROW_GAP = units(0.8)
GROUP_GAP = units(1.0)
WELL_GAP = units(0.9)
TIER_GAP = units(1.0)
NWELL_SPACING = units(1.27)
# a corner bridge reaches this far into each well it joins
NWELL_BRIDGE = units(0.84)
# n-well keeps this far from a p-tap ring group
TAP_CLEAR = units(0.3)
VIA1 = units(0.26)
VIA2 = units(0.28)
VIA3 = units(0.32)
VIA2_END = units(0.1)
RISER_WIDTH = units(0.38)
RISER_PITCH = units(0.7)
TRUNK_WIDTH = units(0.38)
TRUNK_PITCH = units(0.7)
RISER_MIN_LENGTH = units(0.8)
METAL_SPACING = units(0.3)
# other nets keep this far from a critical net where they can
KEEP_OUT = units(2.5)
PORT_SIZE = units(0.38)
# columns tried for each jog, nearest first, so that a wide row does not make the search quadratic
JOG_CANDIDATES = 400
# shapes of a route not drawn yet, which nothing merges with
PLANNED = "(planned)"
# twin nets may differ by one bus pitch and a little on a layer, not by a detour
TWIN_TOLERANCE_UM = 2.0


@dataclass
class Group:
    """Primitives of one well type, left to right, inside one guard ring."""

    primitives: list


@dataclass
class Stack:
    """Ring groups above each other, bottom first, taking one place in a tier."""

    groups: list


@dataclass
class Floorplan:
    """Tiers of ring groups, bottom to top, and the net pairs that must route as mirror images."""

    tiers: list
    twins: tuple = ()
    critical: tuple = ()
    beside: tuple = ()

    def groups(self):
        return [group for tier in self.tiers for element in tier for group in _groups(element)]

    def primitives(self):
        return [primitive for group in self.groups() for primitive in group.primitives]


@dataclass
class Route:
    """What the router drew for one net, for the twin comparison and the intent file."""

    net: str
    risers: list = field(default_factory=list)
    trunks: list = field(default_factory=list)

    def lengths(self):
        """Drawn length on each routing layer, in um."""
        return {
            "metal3": round(micrometres(sum(rect.height for rect in self.risers)), 3),
            "metal4": round(micrometres(sum(rect.width for rect in self.trunks)), 3),
        }


def check_twins(routes, twins, tolerance_um=TWIN_TOLERANCE_UM):
    """Refuse a cell whose twin nets differ by more than tolerance_um on a layer; returns the worst."""
    worst = twin_mismatch(routes, twins)
    if worst[0] > tolerance_um:
        first, second = worst[1]
        raise LayoutError(f"twin nets {first} and {second} differ by {worst[0]:.3f} um of {worst[2]} "
                          f"(at most {tolerance_um} um); they no longer route as mirror images")
    return worst


def twin_mismatch(routes, twins):
    """The largest difference in um between twin nets' lengths on any one layer, with its net pair.

    routes maps a net to its Route. Both nets of every pair must have been routed.
    """
    worst = (0.0, None, None)
    for first, second in twins:
        missing = [net for net in (first, second) if net not in routes]
        if missing:
            raise LayoutError(f"twin nets {first} and {second}: {', '.join(missing)} has no route")
        one, two = routes[first].lengths(), routes[second].lengths()
        for layer in one:
            difference = round(abs(one[layer] - two[layer]), 3)
            if difference > worst[0]:
                worst = (difference, (first, second), layer)
    return worst


class _Tracks:
    """Occupied metal3 columns and metal4 rows, so that two nets never share one.

    Each layer is kept in bins across its tracks (x for risers, y for trunks), so that a search
    over a wide cell looks only at its neighbours.
    """

    BIN = units(10)

    def __init__(self):
        self.risers = []
        self.trunks = []
        self._riser_bins = {}
        self._trunk_bins = {}
        self.critical = set()
        self.keep_out = False

    def add_riser(self, net, rect):
        self.risers.append((net, rect))
        self._file(self._riser_bins, rect.x1, rect.x2, (net, rect))

    def add_trunk(self, net, rect):
        self.trunks.append((net, rect))
        self._file(self._trunk_bins, rect.y1, rect.y2, (net, rect))

    def _file(self, bins, low, high, item):
        for index in range(low // self.BIN, high // self.BIN + 1):
            bins.setdefault(index, []).append(item)

    def _near(self, bins, low, high):
        margin = max(KEEP_OUT, METAL_SPACING)
        seen = set()
        for index in range((low - margin) // self.BIN, (high + margin) // self.BIN + 1):
            for item in bins.get(index, ()):
                if id(item) not in seen:
                    seen.add(id(item))
                    yield item

    def _spacing(self, net, other_net):
        if self.keep_out and net != other_net and (net in self.critical or other_net in self.critical):
            return KEEP_OUT
        return METAL_SPACING

    def riser_free(self, x, low, high, net):
        rect = riser_rect(x, low, high)
        return self._free(rect, self._near(self._riser_bins, rect.x1, rect.x2), net,
                          lambda other: other.x1 == rect.x1)

    def trunk_free(self, y, low, high, net):
        rect = Rect(low, y - TRUNK_WIDTH // 2, high, y - TRUNK_WIDTH // 2 + TRUNK_WIDTH)
        return self._free(rect, self._near(self._trunk_bins, rect.y1, rect.y2), net,
                          lambda other: other.y1 == rect.y1)

    def _free(self, rect, drawn, net, in_line):
        """Nothing within its spacing, but for a piece of the same net in line with rect that touches it."""
        for other_net, other in drawn:
            if other_net == net and in_line(other) and _closer_than(rect, other, 1):
                continue
            if _closer_than(rect, other, self._spacing(net, other_net)):
                return False
        return True


def _unpack(pins):
    """Buses, their via spans, how far each may grow, and the buses already joined to each."""
    rects = [pin[0] for pin in pins]
    return (rects, [_span(rect) for rect in rects], [_reach(pin[1]) for pin in pins],
            [pin[2] if len(pin) > 2 else [] for pin in pins])


def _span(rect):
    """Where a via2 can sit on a bus without growing it."""
    if rect.width >= VIA2:
        return (rect.x1 + VIA2 // 2, rect.x2 - VIA2 // 2)
    return (rect.cx, rect.cx)


def _reach(reach):
    return (reach[0] + VIA2 // 2 + VIA2_END, reach[1] - VIA2 // 2 - VIA2_END)


def _closer_than(first, second, spacing):
    return (first.x1 < second.x2 + spacing and second.x1 < first.x2 + spacing and
            first.y1 < second.y2 + spacing and second.y1 < first.y2 + spacing)


def riser_rect(x, low, high):
    """The metal3 of a riser from low to high: via ends included, never under the layer's least area."""
    if high - low < RISER_MIN_LENGTH:
        middle = (low + high) // 2
        low, high = middle - RISER_MIN_LENGTH // 2, middle + RISER_MIN_LENGTH // 2
    end = VIA3 // 2 + units(0.03)
    return Rect(x - RISER_WIDTH // 2, low - end, x - RISER_WIDTH // 2 + RISER_WIDTH, high + end)


def trunk_rect(first, second, y):
    """The metal4 of a jog at height y between two columns, ends included."""
    return Rect(min(first, second) - TRUNK_WIDTH // 2, y - TRUNK_WIDTH // 2,
                max(first, second) + TRUNK_WIDTH // 2, y - TRUNK_WIDTH // 2 + TRUNK_WIDTH)


def spine_column(x):
    """A spine's metal3 at every height: it reaches each of its jogs, so a jog riser overlaps it in y."""
    return Rect(x - RISER_WIDTH // 2, -2 ** 40, x - RISER_WIDTH // 2 + RISER_WIDTH, 2 ** 40)


def _candidates(low, high, target):
    """Grid positions from low to high, nearest to target first."""
    step = units(0.05)
    first = -(-low // step) * step
    positions = list(range(first, high + 1, step))
    return sorted(positions, key=lambda x: (abs(x - target), x))


class _Router:
    def __init__(self, script, edges, bottom=0, top=0):
        self.script = script
        self.edges = edges
        self.bottom = bottom
        self.top = top
        self.tracks = _Tracks()
        self.routes = {}

    def route(self, net, pins, mirror_of=None, leave_mirror=False):
        """Route a net clear of the critical nets where it can, and beside them where it must.

        A fourth item of a pin is the room that its bus may grow over where the net finds no route
        along its rows, because a one-unit row can be too narrow for a column of each of its nets.
        """
        grown = [(pin[0], pin[3], pin[2]) if len(pin) > 3 else pin for pin in pins]
        tries = [(pins, True), (pins, False)] + ([(grown, True), (grown, False)] if grown != pins else [])
        if not self.tracks.critical:
            tries = [(attempt, keep_out) for attempt, keep_out in tries if not keep_out]
        for number, (attempt, keep_out) in enumerate(tries, 1):
            self.tracks.keep_out = keep_out
            try:
                return self._route(net, attempt, mirror_of, leave_mirror)
            except LayoutError:
                if number == len(tries):
                    raise
            finally:
                self.tracks.keep_out = False

    def _route(self, net, pins, mirror_of=None, leave_mirror=False):
        """Join the buses of one net; mirror_of is the Route of its twin, tried first in mirror image.

        The first net of a twin pair leaves the axis to its twin: it takes a column near the axis
        only when nothing else is free, because its twin must take the mirror of every column.

        pins are (rect, reach) pairs: a metal2 bus and how far along its track it may grow. A third
        item lists other (rect, reach) pairs already joined to the first, tried where it cannot be reached.
        A fourth, the room, is read by route only.
        """
        route = Route(net)
        self.routes[net] = route
        if len(pins) < 2:
            return route
        rects, spans, reaches, alternatives = _unpack(pins)
        low_y = min(rect.cy for rect in rects)
        high_y = max(rect.cy for rect in rects)
        centre = sum(rect.cx for rect in rects) // len(rects)
        preferred = [-rect.cx for rect in mirror_of.risers] if mirror_of else []

        def positions(low, high):
            candidates = _candidates(low, high, centre)
            if leave_mirror:
                candidates.sort(key=lambda x: abs(x) < RISER_PITCH)
            return [x for x in preferred if low <= x <= high] + candidates

        # one riser through every bus, where their spans overlap
        for limits in (spans, reaches):
            common = (max(low for low, _ in limits), min(high for _, high in limits))
            if common[0] > common[1]:
                continue
            for x in positions(*common):
                if self.tracks.riser_free(x, low_y, high_y, net):
                    self._riser(route, x, low_y, high_y)
                    for rect in rects:
                        self._via2(x, rect)
                    return route

        # otherwise a metal3 spine over the whole span, reached along each bus or by a metal4 jog; a
        # net that finds no free column among its devices takes one beside the cell
        spine_order = positions(min(low for low, _ in reaches), max(high for _, high in reaches))
        spine_order += [edge + step * RISER_PITCH * side for step in range(1, 4)
                        for edge, side in ((self.edges[0], -1), (self.edges[1], 1))]
        for x in spine_order:
            if not self.tracks.riser_free(x, low_y, high_y, net):
                continue
            jogs = self._jogs(net, x, rects, spans, reaches, alternatives, positions)
            if jogs is None:
                continue
            if self._spine(route, net, x, rects, jogs, low_y, high_y):
                return route
        raise LayoutError(f"net {net}: no free metal3 spine between y = {micrometres(low_y):.2f} and "
                          f"{micrometres(high_y):.2f} um")

    def _spine(self, route, net, x, rects, jogs, low_y, high_y):
        """Draw a spine at x with its jogs, if its column is free over all their heights."""
        heights = [low_y, high_y] + [jog[1] for jog in jogs if jog]
        if not self.tracks.riser_free(x, min(heights), max(heights), net):
            return False
        self._riser(route, x, min(heights), max(heights))
        for rect, jog in zip(rects, jogs):
            if jog is None:
                self._via2(x, rect)
                continue
            x_pin, y_jog, rect = jog
            self._riser(route, x_pin, min(rect.cy, y_jog), max(rect.cy, y_jog))
            self._via2(x_pin, rect)
            self._via3(x_pin, y_jog)
            self._via3(x, y_jog)
            trunk = trunk_rect(x, x_pin, y_jog)
            self.script.paint("metal4", trunk)
            self.tracks.add_trunk(net, trunk)
            route.trunks.append(trunk)
        return True

    def route_beside(self, net, pins):
        """Route a net on two spines beside the cell, left and right, each bus to the spine of its side.

        A bus that crosses the cell's axis reaches both. The two halves meet through the buses and
        rings they share, so a supply or bias net stays out of the middle, and both halves of the cell
        see the same wiring.
        """
        route = Route(net)
        self.routes[net] = route
        spines = []
        for side, edge in ((-1, self.edges[0]), (1, self.edges[1])):
            chosen = [pin for pin in pins if (pin[0].x1 < 0 if side < 0 else pin[0].x2 > 0)]
            if not chosen:
                continue
            rects, spans, reaches, alternatives = _unpack(chosen)
            mirrored = [-rect.cx for rect in route.risers] if side > 0 else []

            def positions(low, high, mirrored=mirrored, edge=edge):
                return [x for x in mirrored if low <= x <= high] + _candidates(low, high, edge)

            low_y = min(rect.cy for rect in rects)
            high_y = max(rect.cy for rect in rects)
            for step in range(1, 8):
                x = edge + side * step * RISER_PITCH
                if not self.tracks.riser_free(x, low_y, high_y, net):
                    continue
                jogs = self._jogs(net, x, rects, spans, reaches, alternatives, positions)
                if jogs is not None and self._spine(route, net, x, rects, jogs, low_y, high_y):
                    spines.append(route.risers[-1 - sum(1 for jog in jogs if jog)])
                    break
            else:
                raise LayoutError(f"net {net}: no free spine beside the cell on the {'left' if side < 0 else 'right'}")
        if len(spines) == 2 and not any(pin[0].x1 < 0 < pin[0].x2 for pin in pins):
            self._join_spines(route, net, *spines)
        return route

    def _join_spines(self, route, net, left, right):
        """A metal4 trunk across the cell where no bus of the net joins its two halves.

        The trunk takes the free height nearest the spines, and both spines grow to reach it.
        """
        middle = (max(left.cy, right.cy) + min(left.cy, right.cy)) // 2
        step = units(0.05)
        heights = sorted(range(self.bottom, self.top + 1, step), key=lambda y: (abs(y - middle), y))
        for y in heights:
            trunk = Rect(left.cx - TRUNK_WIDTH // 2, y - TRUNK_WIDTH // 2, right.cx + TRUNK_WIDTH // 2,
                         y - TRUNK_WIDTH // 2 + TRUNK_WIDTH)
            reach = [(spine.cx, min(y, spine.cy), max(y, spine.cy)) for spine in (left, right)]
            if not self.tracks.trunk_free(y, trunk.x1, trunk.x2, net):
                continue
            if not all(self.tracks.riser_free(x, low, high, net) for x, low, high in reach):
                continue
            for x, low, high in reach:
                self._riser(route, x, low, high)
                self._via3(x, y)
            self.script.paint("metal4", trunk)
            self.tracks.add_trunk(net, trunk)
            route.trunks.append(trunk)
            return
        raise LayoutError(f"net {net}: no free metal4 height joins its spines beside the cell")

    def _jogs(self, net, spine, rects, spans, reaches, alternatives, positions):
        """For each bus, None where the spine lies along its track, else a riser x, a metal4 height and the bus.

        The spine and the jogs are drawn only once every bus has one, so each jog is held clear of the
        spine's column and of the jogs planned before it here.
        """
        jogs = []
        planned = _Tracks()
        planned.add_riser(PLANNED, spine_column(spine))
        for rect, span, reach, others in zip(rects, spans, reaches, alternatives):
            if reach[0] <= spine <= reach[1]:
                jogs.append(None)
                continue
            found = None
            choices = [(rect, span, reach)] + [(other, _span(other), _reach(other_reach))
                                                for other, other_reach in others]
            for choice, choice_span, choice_reach in choices:
                found = self._jog(net, spine, choice, choice_span, choice_reach, planned, positions)
                if found:
                    break
            if found is None:
                return None
            x, y, choice = found
            planned.add_riser(PLANNED, riser_rect(x, min(y, choice.cy), max(y, choice.cy)))
            planned.add_trunk(PLANNED, trunk_rect(spine, x, y))
            jogs.append(found)
        return jogs

    def _jog(self, net, spine, rect, span, reach, planned, positions):
        """A riser on the bus and a metal4 height that reach the spine, nearest the bus first."""
        for step in range(12):
            for y in ([rect.cy] if step == 0 else [rect.cy + step * TRUNK_PITCH, rect.cy - step * TRUNK_PITCH]):
                bottom, top = min(y, rect.cy), max(y, rect.cy)
                for x in (positions(*span) + positions(*reach))[:JOG_CANDIDATES]:
                    trunk = trunk_rect(spine, x, y)
                    if all(tracks.riser_free(x, bottom, top, net) and tracks.trunk_free(y, trunk.x1, trunk.x2, net)
                           for tracks in (planned, self.tracks)):
                        return (x, y, rect)
        return None

    def _riser(self, route, x, low, high):
        rect = riser_rect(x, low, high)
        self.script.paint("metal3", rect)
        self.tracks.add_riser(route.net, rect)
        route.risers.append(rect)

    def _via2(self, x, pin):
        via = Rect(x - VIA2 // 2, pin.cy - VIA2 // 2, x - VIA2 // 2 + VIA2, pin.cy - VIA2 // 2 + VIA2)
        self.script.paint("metal2", Rect(via.x1 - VIA2_END, via.y1, via.x2 + VIA2_END, via.y2))
        if via.x1 < pin.x1 or via.x2 > pin.x2:
            self.script.paint("metal2", Rect(min(via.x1, pin.x1), pin.y1, max(via.x2, pin.x2), pin.y2))
        self.script.paint("via2", via)

    def _via3(self, x, y):
        via = Rect(x - VIA3 // 2, y - VIA3 // 2, x - VIA3 // 2 + VIA3, y - VIA3 // 2 + VIA3)
        self.script.paint("via3", via)


def _one_per_ring(group, attribute, mixed, rule):
    values = {getattr(primitive, attribute) for primitive in group.primitives}
    if len(values) != 1:
        names = ", ".join(primitive.name for primitive in group.primitives)
        raise LayoutError(f"group of {names} {mixed} {sorted(values)}; {rule}")
    return values.pop()


def _ring_kind(group):
    return _one_per_ring(group, "ring_kind", "mixes ring types", "one ring takes one well type")


def _rails(group):
    return _one_per_ring(group, "rail", "ties to rails", "one ring has one rail")


def compose(name, floorplan, ports, probe_dir):
    """Draw a floorplan and route its nets; returns a Cell whose ports are (name, layer, rect)."""
    groups = floorplan.groups()
    if not floorplan.tiers or not all(floorplan.tiers) or not all(group.primitives for group in groups):
        raise LayoutError(f"{name}: the floorplan has an empty tier or group")
    if len(set(ports)) != len(ports):
        raise LayoutError(f"{name}: a port is listed twice in {ports}")
    primitives = [primitive for group in groups for primitive in group.primitives]
    names = [primitive.name for primitive in primitives]
    twice = sorted({item for item in names if names.count(item) > 1})
    if twice:
        raise LayoutError(f"{name}: primitives {', '.join(twice)} are placed twice")
    rows = {primitive.name: primitive.row() for primitive in primitives}
    devices = {unit.device for row in rows.values() for unit in row.units}
    shapes = probe(devices, probe_dir)
    sizes = {key: row.measure(shapes) for key, row in rows.items()}
    group_sizes = {id(group): _group_size(group, sizes) for group in groups}

    script = Script(top=name)
    pins = {}
    boxes = {}
    owners = {}
    wells = []
    tap_outlines = []
    y = 0
    width = 0
    for tier in floorplan.tiers:
        element_sizes = [_element_size(element, group_sizes) for element in tier]
        gaps = _gaps(tier)
        tier_width = sum(size[0] for size in element_sizes) + sum(gaps)
        x = -(tier_width // 2)
        for index, (element, (element_width, _)) in enumerate(zip(tier, element_sizes)):
            stacked_y = y
            for group, gap in zip(_groups(element), _stack_gaps(element) + [0]):
                group_width, group_height = group_sizes[id(group)]
                left = x + (element_width - group_width) // 2
                outer = Rect(left, stacked_y, left + group_width, stacked_y + group_height)
                well = _draw_group(script, group, rows, sizes, shapes, outer, pins, boxes, owners)
                if well:
                    wells.append(well)
                else:
                    tap_outlines.append(outer)
                stacked_y += group_height + gap
            x += element_width + (gaps[index] if index < len(gaps) else 0)
        y += max(size[1] for size in element_sizes) + TIER_GAP
        width = max(width, tier_width)
    _join_wells(script, wells, tap_outlines)
    outline = Rect(0, 0, width, y - TIER_GAP)

    missing = [port for port in ports if port not in pins]
    if missing:
        raise LayoutError(f"{name}: ports {', '.join(missing)} reach no device")
    for first, second in floorplan.twins:
        if first not in pins or second not in pins:
            raise LayoutError(f"{name}: twin nets {first} and {second} are not both in the cell")

    router = _Router(script, (-(outline.width // 2), outline.width - outline.width // 2), outline.y1, outline.y2)
    router.tracks.critical = set(floorplan.critical)
    twin_of = {second: first for first, second in floorplan.twins}
    first_twins = {first for first, _ in floorplan.twins}
    order = [net for net in floorplan.critical if net in pins]
    order += [net for pair in floorplan.twins for net in pair if net not in order]
    order += sorted(net for net in pins if net not in order)
    for net in order:
        try:
            if net in floorplan.beside:
                router.route_beside(net, pins[net])
                continue
            mirror = router.routes.get(twin_of[net]) if net in twin_of else None
            router.route(net, pins[net], mirror, leave_mirror=net in first_twins)
        except LayoutError as error:
            devices = _devices_on(net, owners.get(net, []))
            raise LayoutError(f"{name}: {error}" + (f", for the buses of {devices}" if devices else "")) from None

    port_shapes = []
    for index, port in enumerate(ports, 1):
        route = router.routes[port]
        if route.trunks:
            layer, rect = "metal4", route.trunks[0]
        elif route.risers:
            layer, rect = "metal3", route.risers[0]
        else:
            layer, rect = "metal2", pins[port][0][0]
        pad = Rect(rect.cx - PORT_SIZE // 2, rect.cy - PORT_SIZE // 2,
                   rect.cx - PORT_SIZE // 2 + PORT_SIZE, rect.cy - PORT_SIZE // 2 + PORT_SIZE)
        if layer == "metal2":
            pad = Rect(rect.x1, rect.y1, rect.x1 + PORT_SIZE, rect.y2)
        script.port(port, layer, pad, index)
        port_shapes.append((port, layer, pad))

    # internal nets carry a plain label too, so that the layout check can name every terminal
    for net in sorted(set(pins) - set(ports)):
        bus = pins[net][0][0]
        script.label(net, "metal2", Rect(bus.x1, bus.y1, bus.x1 + PORT_SIZE, bus.y2))

    drawn = [rect for route in router.routes.values() for rect in route.risers + route.trunks]
    if drawn:
        outline = Rect(min([-(outline.width // 2)] + [rect.x1 for rect in drawn]), 0,
                       max([outline.width - outline.width // 2] + [rect.x2 for rect in drawn]), outline.height)
    mismatch = check_twins(router.routes, floorplan.twins)
    intent = {
        "cell": name,
        "primitives": [dict(primitive.intent(), box_um=[round(micrometres(value), 3) for value in
                                                        (boxes[primitive.name].x1, boxes[primitive.name].y1,
                                                         boxes[primitive.name].x2, boxes[primitive.name].y2)])
                       for primitive in primitives],
        "floorplan": [[[[primitive.name for primitive in group.primitives] for group in _groups(element)]
                       for element in tier] for tier in floorplan.tiers],
        "routes": {net: route.lengths() for net, route in sorted(router.routes.items()) if route.risers},
        "twins": [list(pair) for pair in floorplan.twins],
        "twin_mismatch_um": mismatch[0],
    }
    cell = Cell(name, script, port_shapes, (micrometres(outline.width), micrometres(outline.height)), intent)
    cell.routes = router.routes
    return cell


def _devices_on(net, primitives):
    """The devices of each primitive that have a terminal on net, with their sizes."""
    described = []
    for primitive in dict.fromkeys(primitives):
        members = [member for member in primitive.members if net in dict(member.nets).values()]
        sizes = ", ".join(f"{member.name} {member.model} {member.width * member.fingers:g}/{member.length:g} um"
                          f"{f' nf = {member.fingers}' if member.fingers > 1 else ''} m = {member.units}"
                          for member in members)
        described.append(f"{primitive.name} ({sizes})")
    return " and ".join(described)


def _groups(element):
    return element.groups if isinstance(element, Stack) else [element]


def _kinds(element):
    return {_ring_kind(group) for group in _groups(element)}


def _group_size(group, sizes):
    """Outer width and height of a ring group."""
    _rails(group)
    ring_width = GuardRing(_ring_kind(group)).width
    inner_width = sum(sizes[primitive.name][0] for primitive in group.primitives)
    inner_width += ROW_GAP * (len(group.primitives) - 1) + 2 * RING_CLEAR
    inner_height = max(sizes[primitive.name][1] for primitive in group.primitives) + 2 * RING_CLEAR
    return inner_width + 2 * ring_width, inner_height + 2 * ring_width


def _stack_gaps(element):
    groups = _groups(element)
    return [WELL_GAP if "ntap" in (_ring_kind(below), _ring_kind(above)) else GROUP_GAP
            for below, above in zip(groups, groups[1:])]


def _element_size(element, group_sizes):
    groups = _groups(element)
    width = max(group_sizes[id(group)][0] for group in groups)
    height = sum(group_sizes[id(group)][1] for group in groups) + sum(_stack_gaps(element))
    return width, height


def _gaps(tier):
    return [WELL_GAP if "ntap" in _kinds(tier[index]) | _kinds(tier[index + 1]) else GROUP_GAP
            for index in range(len(tier) - 1)]


def _draw_group(script, group, rows, sizes, shapes, outer, pins, boxes, owners):
    """Rows side by side inside one ring, bottom-aligned; returns the n-well drawn, if any.

    boxes collects the outline of each primitive's row, buses included, and owners the primitives
    whose buses each net has.
    """
    ring = GuardRing(_ring_kind(group))
    inner = outer.grown(-ring.width)
    rail = _rails(group)
    x = inner.x1 + RING_CLEAR
    for index, primitive in enumerate(group.primitives):
        row = rows[primitive.name]
        placed = row.draw(script, (x, inner.y1 + RING_CLEAR), shapes)
        boxes[primitive.name] = placed.outline
        for bus in placed.buses:
            # a rail bus of a row at the ring's side runs straight onto the ring
            sides = [side for side, at_edge in (("left", index == 0), ("right", index == len(group.primitives) - 1))
                     if at_edge]
            if bus.net == rail and sides:
                _to_ring(script, bus.rect, inner, ring.width, sides[0])
                continue
            # a bus may also grow over the clearance between its row and the ring's side
            room = (inner.x1 if index == 0 else bus.reach[0],
                    inner.x2 if index == len(group.primitives) - 1 else bus.reach[1])
            pins.setdefault(bus.net, []).append((bus.rect, bus.reach, [], room))
            owners.setdefault(bus.net, []).append(primitive)
        x += sizes[primitive.name][0] + ROW_GAP
    bottom, top = ring.draw(script, inner)
    pins.setdefault(rail, []).append((bottom, (bottom.x1, bottom.x2), [(top, (top.x1, top.x2))]))
    if ring.kind == "ntap":
        well = ring.well(inner)
        script.paint("nwell", well)
        return well
    return None


def _to_ring(script, bus, inner, ring_width, side):
    """Run a metal2 bus to the ring's metal1 on one side and drop a via1 there."""
    if side == "left":
        via = Rect(inner.x1 - ring_width // 2 - VIA1 // 2, bus.cy - VIA1 // 2,
                   inner.x1 - ring_width // 2 - VIA1 // 2 + VIA1, bus.cy - VIA1 // 2 + VIA1)
        script.paint("metal2", Rect(via.x1 - units(0.05), bus.y1, bus.x2, bus.y2))
    else:
        via = Rect(inner.x2 + ring_width // 2 - VIA1 // 2, bus.cy - VIA1 // 2,
                   inner.x2 + ring_width // 2 - VIA1 // 2 + VIA1, bus.cy - VIA1 // 2 + VIA1)
        script.paint("metal2", Rect(bus.x1, bus.y1, via.x2 + units(0.05), bus.y2))
    script.paint("metal2", Rect(via.x1, via.y1, via.x2, via.y2))
    script.paint("metal1", via.grown(units(0.06)))
    script.paint("via1", via)


def _join_wells(script, wells, tap_outlines=()):
    """Fill the gap between n-wells closer than the well spacing rule allows.

    Wells that face each other across a gap are joined over their common span. Wells that only
    come near corner to corner are joined by a bridge over the corner gap, which must stay clear
    of every p-tap ring group.
    """
    for index, first in enumerate(wells):
        for second in wells[index + 1:]:
            overlap_x = (max(first.x1, second.x1), min(first.x2, second.x2))
            overlap_y = (max(first.y1, second.y1), min(first.y2, second.y2))
            gap_x = max(second.x1 - first.x2, first.x1 - second.x2)
            gap_y = max(second.y1 - first.y2, first.y1 - second.y2)
            if overlap_y[0] < overlap_y[1] and 0 < gap_x < NWELL_SPACING:
                script.paint("nwell", Rect(min(first.x2, second.x2), overlap_y[0],
                                           max(first.x1, second.x1), overlap_y[1]))
            elif overlap_x[0] < overlap_x[1] and 0 < gap_y < NWELL_SPACING:
                script.paint("nwell", Rect(overlap_x[0], min(first.y2, second.y2),
                                           overlap_x[1], max(first.y1, second.y1)))
            elif gap_x > 0 and gap_y > 0 and gap_x * gap_x + gap_y * gap_y < NWELL_SPACING * NWELL_SPACING:
                bridge = Rect(min(first.x2, second.x2) - NWELL_BRIDGE, min(first.y2, second.y2) - NWELL_BRIDGE,
                              max(first.x1, second.x1) + NWELL_BRIDGE, max(first.y1, second.y1) + NWELL_BRIDGE)
                for outline in tap_outlines:
                    if (bridge.x1 < outline.x2 + TAP_CLEAR and outline.x1 - TAP_CLEAR < bridge.x2
                            and bridge.y1 < outline.y2 + TAP_CLEAR and outline.y1 - TAP_CLEAR < bridge.y2):
                        raise LayoutError("two n-wells meet corner to corner beside a p-tap ring at "
                                          f"({micrometres(bridge.cx):.2f}, {micrometres(bridge.cy):.2f}) um; "
                                          "move one group or widen the gap")
                script.paint("nwell", bridge)
