"""Stacks primitive rows in one column and joins their bus exits on metal3 tracks to the right."""

from ..magic import LayoutError, Rect, Script, micrometres, probe, units
from ..primitives import Cell

ROW_GAP = units(1.6)
CHANNEL_CLEAR = units(0.4)
TRACK_WIDTH = units(0.34)
TRACK_PITCH = units(0.7)
VIA2 = units(0.28)
VIA2_END = units(0.1)
PORT_HEIGHT = units(0.6)


def track_order(nets, apart=(), shields=("VSS", "VDD")):
    """Channel order: each pair in apart with a supply track between its halves, then the rest."""
    order = []
    spare = [net for net in shields if net in nets]
    for first, second in apart:
        if first not in nets or second not in nets:
            continue
        order.append(first)
        if spare:
            order.append(spare.pop(0))
        order.append(second)
    return order + [net for net in nets if net not in order]


def build(name, primitives, ports, probe_dir, apart=()):
    """Draw the primitives bottom to top, right-aligned, and route every net with two exits or a port.

    Differential pairs of nets named in apart get tracks with a supply track between them.
    Returns a Cell whose ports are (name, layer, rect).
    """
    if not primitives:
        raise LayoutError(f"{name}: no primitives to place")
    if len(set(ports)) != len(ports):
        raise LayoutError(f"{name}: a port is listed twice in {ports}")
    rows = [primitive.row() for primitive in primitives]
    devices = {unit.device for row in rows for unit in row.units}
    shapes = probe(devices, probe_dir)

    # Rows sit flush against the channel, so that no bus runs further than its own row.
    widths = [row.draw(Script(top="measure"), (0, 0), shapes).outline.width for row in rows]
    column_width = max(widths)

    script = Script(top=name)
    exits = []
    y = 0
    right = 0
    previous = None
    for row, width in zip(rows, widths):
        placed = row.draw(script, (column_width - width, y), shapes)
        exits.extend(placed.exits)
        # Two n-wells closer than 1.27 um break the well spacing rule, so neighbouring
        # pfet rows share one well across the gap.
        if previous and previous[0].ring.kind == "ntap" and row.ring.kind == "ntap":
            below, above = previous[1].well, placed.well
            script.paint("nwell", Rect(max(below.x1, above.x1), below.y2 - units(0.1),
                                       min(below.x2, above.x2), above.y1 + units(0.1)))
        previous = (row, placed)
        y = placed.outline.y2 + ROW_GAP
        right = max(right, placed.outline.x2)
    top = y - ROW_GAP

    by_net = {}
    for item in exits:
        by_net.setdefault(item.net, []).append(item)
    missing = [port for port in ports if port not in by_net]
    if missing:
        raise LayoutError(f"{name}: ports {', '.join(missing)} reach no device")
    routed = track_order([port for port in ports] + sorted(net for net, items in by_net.items()
                                                           if len(items) > 1 and net not in ports), apart)

    port_shapes = []
    for index, net in enumerate(routed):
        x = right + CHANNEL_CLEAR + index * TRACK_PITCH + TRACK_PITCH // 2
        low, high = None, None
        for item in by_net[net]:
            bus = item.rect
            script.paint("metal2", Rect(bus.x1, bus.y1, x + VIA2 // 2 + VIA2_END, bus.y2))
            via = Rect(x - VIA2 // 2, bus.cy - VIA2 // 2, x - VIA2 // 2 + VIA2, bus.cy - VIA2 // 2 + VIA2)
            script.paint("metal2", Rect(via.x1 - VIA2_END, via.y1, via.x2 + VIA2_END, via.y2))
            script.paint("via2", via)
            low = via.y1 if low is None else min(low, via.y1)
            high = via.y2 if high is None else max(high, via.y2)
        track = Rect(x - TRACK_WIDTH // 2, low - units(0.05), x - TRACK_WIDTH // 2 + TRACK_WIDTH, high + units(0.05))
        if net in ports:
            track = Rect(track.x1, track.y1, track.x2, max(track.y2, top + PORT_HEIGHT))
        script.paint("metal3", track)
        if net in ports:
            pad = Rect(track.x1, track.y2 - PORT_HEIGHT, track.x2, track.y2)
            script.port(net, "metal3", pad, ports.index(net) + 1)
            port_shapes.append((net, "metal3", pad))

    width = right + CHANNEL_CLEAR + len(routed) * TRACK_PITCH
    height = top + PORT_HEIGHT
    intent = {"cell": name, "primitives": [primitive.intent() for primitive in primitives]}
    return Cell(name, script, port_shapes, (micrometres(width), micrometres(height)), intent)
