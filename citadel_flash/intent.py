"""Matching-intent check: holds each primitive in a built GDS to the intent file written beside it."""

import argparse
import json
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

# one step of the kit's manufacturing grid
GRID_UM = 0.005

# longest stretch of a ring side without a tap contact
MAX_CONTACT_GAP_UM = 1.0

# devices whose centres lie this close in y belong to one row
ROW_TOLERANCE_UM = 0.01

# how far past a gate or resistor body its terminals are read
PROBE_STEP_UM = 0.005

MOS_PRIMITIVES = ("DiffPair", "DiffQuad", "CurrentMirror", "Transistors", "TransmissionGate")
CENTROID_PRIMITIVES = ("DiffPair", "DiffQuad", "CurrentMirror")
MATCHED_PRIMITIVES = ("DiffPair", "DiffQuad", "CurrentMirror", "ResistorArray")

# sky130 GDS layers: drawing and label purposes
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "res_marker": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
STACK = ("li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4", "via4", "met5")


class IntentError(Exception):
    """An input that cannot be read: a missing or garbled GDS or intent file."""


@dataclass
class Device:
    """A gate or a resistor body: its centre and area in um, and the nets of its terminals."""

    kind: str
    x: float
    y: float
    area: float
    gate: str
    ends: tuple

    def where(self):
        return f"({self.x:.3f}, {self.y:.3f}) um"


def _klayout():
    try:
        import klayout.db as db
    except ImportError as error:
        raise IntentError("the klayout Python module is not installed, so no GDS can be read") from error
    return db


class Geometry:
    """A GDS flattened and extracted: gates, resistor bodies, tap rings and nets named by labels."""

    def __init__(self, gds_path):
        db = _klayout()
        path = Path(gds_path)
        if not path.is_file():
            raise IntentError(f"{path}: no such GDS file")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise IntentError(f"{path}: not a readable GDS file ({str(error).splitlines()[0]})") from error
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise IntentError(f"{path}: {len(tops)} top cells, expected one")
        self.db = db
        self.path = path
        self.top = tops[0].name
        self.dbu = layout.dbu
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, tops[0], []))
        self.l2n = l2n
        layers = {name: l2n.make_polygon_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}
        self.layers = layers

        self.res_body = layers["poly"] & layers["res_marker"]
        self.poly = layers["poly"] - layers["res_marker"]
        self.gate = (layers["poly"] & layers["diff"]).merged()
        self.sd = layers["diff"] - layers["poly"]
        self.tap = layers["tap"].merged()
        for name, region in (("poly_conductor", self.poly), ("sd", self.sd)):
            l2n.register(region, name)

        conductors = [self.poly, self.sd, layers["tap"], layers["licon"]] + [layers[name] for name in STACK]
        for region in conductors:
            l2n.connect(region)
        for region in (self.poly, self.sd, layers["tap"]):
            l2n.connect(region, layers["licon"])
        l2n.connect(layers["licon"], layers["li"])
        for lower, upper in zip(STACK, STACK[1:]):
            l2n.connect(layers[lower], layers[upper])
        for name, spec in LABELS.items():
            labels = l2n.make_text_layer(layout.layer(*spec), f"{name}_label")
            l2n.connect(layers[name], labels)
        l2n.extract_netlist()

        self.devices = self._gates() + self._resistors()

    def um(self, value):
        return value * self.dbu

    def net_at(self, region, x, y):
        """The name of the net under a point of a layer, '' where it has none, None where no shape is."""
        net = self.l2n.probe_net(region, self.db.Point(x, y))
        if net is None:
            return None
        return net.name or ""

    def _ends(self, region, box):
        """Nets on both sides of a body, across its length: left and right, else below and above."""
        step = max(1, round(PROBE_STEP_UM / self.dbu))
        middle_x, middle_y = box.center().x, box.center().y
        across = (self.net_at(region, box.left - step, middle_y), self.net_at(region, box.right + step, middle_y))
        if None not in across:
            return across
        return (self.net_at(region, middle_x, box.bottom - step), self.net_at(region, middle_x, box.top + step))

    def _gates(self):
        devices = []
        for polygon in self.gate.each():
            box = polygon.bbox()
            centre = box.center()
            gate = self.net_at(self.poly, centre.x, centre.y)
            devices.append(Device("mos", self.um(centre.x), self.um(centre.y), self.um(self.um(polygon.area())),
                                  gate, self._ends(self.sd, box)))
        return devices

    def _resistors(self):
        devices = []
        for polygon in self.res_body.merged().each():
            box = polygon.bbox()
            centre = box.center()
            devices.append(Device("res", self.um(centre.x), self.um(centre.y), self.um(self.um(polygon.area())),
                                  None, self._ends(self.poly, box)))
        return devices

    def rings(self):
        """Each merged tap shape as (outer box, hole boxes, polygon), in database units."""
        found = []
        for polygon in self.tap.each():
            holes = [self.db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]
            found.append((polygon.bbox(), holes, polygon))
        return found


def read_intent(path):
    path = Path(path)
    if not path.is_file():
        raise IntentError(f"{path}: no such intent file")
    try:
        intent = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise IntentError(f"{path}: not valid JSON ({error})") from error
    if not isinstance(intent, dict) or not isinstance(intent.get("primitives"), list):
        raise IntentError(f"{path}: no list of primitives")
    if not intent["primitives"]:
        raise IntentError(f"{path}: the list of primitives is empty")
    for index, primitive in enumerate(intent["primitives"]):
        missing = [key for key in ("primitive", "name", "groups", "nets", "rail", "box_um")
                   if not isinstance(primitive, dict) or key not in primitive]
        if missing:
            raise IntentError(f"{path}: primitive {index} lacks {', '.join(missing)}")
        box = primitive["box_um"]
        if (not isinstance(box, list) or len(box) != 4 or not all(isinstance(value, (int, float)) for value in box)
                or box[0] >= box[2] or box[1] >= box[3]):
            raise IntentError(f"{path}: primitive {primitive['name']} has a garbled box_um {box!r}")
        if not isinstance(primitive["groups"], dict) or not primitive["groups"]:
            raise IntentError(f"{path}: primitive {primitive['name']} has no groups")
        for group, count in primitive["groups"].items():
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise IntentError(f"{path}: group {group} of {primitive['name']} is empty ({count!r} units)")
            if group not in primitive["nets"]:
                raise IntentError(f"{path}: group {group} of {primitive['name']} has no nets")
    return intent


def _inside(device, box):
    return box[0] <= device.x <= box[2] and box[1] <= device.y <= box[3]


def _is_dummy(device, rail):
    terminals = list(device.ends) + ([device.gate] if device.kind == "mos" else [])
    return all(net == rail for net in terminals)


def _signature(nets, kind):
    if kind == "mos":
        return (nets.get("g"), tuple(sorted((str(nets.get("d")), str(nets.get("s"))))))
    return (None, tuple(sorted((str(nets.get("p")), str(nets.get("n"))))))


def classify(primitive, devices, kind):
    """Devices of a primitive by group, and its dummies; problems for each device that fits nothing.

    Groups on the same nets cannot be told apart in the layout. In an unmatched row they are counted
    together under one key (MEQ1+MEQ2), and in a matched one they are an error.
    """
    name = primitive["name"]
    pools = {}
    for group in primitive["groups"]:
        pools.setdefault(_signature(primitive["nets"][group], kind), []).append(group)
    problems = []
    if primitive["primitive"] in MATCHED_PRIMITIVES:
        problems += [f"{name}: groups {', '.join(pool)} sit on the same nets, so the layout cannot tell them apart"
                     for pool in pools.values() if len(pool) > 1]
    groups = {"+".join(pool): [] for pool in pools.values()}
    key_of = {signature: "+".join(pool) for signature, pool in pools.items()}
    dummies = []
    for device in devices:
        terminals = list(device.ends) + ([device.gate] if device.kind == "mos" else [])
        if any(net in (None, "") for net in terminals):
            problems.append(f"{name}: a net of the device at {device.where()} cannot be named")
            continue
        if _is_dummy(device, primitive["rail"]):
            dummies.append(device)
            continue
        key = key_of.get((device.gate, tuple(sorted(device.ends))))
        if key is None:
            problems.append(f"{name}: the device at {device.where()} on {'/'.join(terminals)} "
                            "belongs to no group and is no dummy on the rail")
        else:
            groups[key].append(device)
    for group, found in groups.items():
        if not found:
            problems.append(f"{name}: group {group} has no device in the layout")
    return groups, dummies, problems


def centroid(devices):
    """Area-weighted centre of a list of devices, in um."""
    total = sum(device.area for device in devices)
    if total <= 0:
        raise ValueError("no device area to take a centroid of")
    return (sum(device.x * device.area for device in devices) / total,
            sum(device.y * device.area for device in devices) / total)


def rows_of(devices):
    """Devices in rows, bottom first, each sorted left to right."""
    rows = []
    for device in sorted(devices, key=lambda device: (device.y, device.x)):
        if rows and abs(rows[-1][-1].y - device.y) <= ROW_TOLERANCE_UM:
            rows[-1].append(device)
        else:
            rows.append([device])
    return [sorted(row, key=lambda device: device.x) for row in rows]


def pitches(devices):
    """Unit pitch across (median spacing of neighbours in a row) and between rows, in um."""
    rows = rows_of(devices)
    across = [right.x - left.x for row in rows for left, right in zip(row, row[1:])]
    up = [upper[0].y - lower[0].y for lower, upper in zip(rows, rows[1:])]
    return (statistics.median(across) if across else 0.0, statistics.median(up) if up else 0.0)


def check_centroids(primitive, groups, all_devices):
    """Each group's centroid against the reference group's, to the claimed offset within one grid step."""
    name = primitive["name"]
    claimed = primitive.get("centroid_offset")
    if not isinstance(claimed, dict):
        return [f"{name}: the intent states no centroid offsets"]
    reference = next(iter(primitive["groups"]))
    pitch_x, pitch_y = pitches(all_devices)
    origin = centroid(groups[reference])
    problems = []
    for group, devices in groups.items():
        if group == reference:
            continue
        offset = claimed.get(group)
        if not isinstance(offset, list) or len(offset) != 2:
            problems.append(f"{name}: the intent states no centroid offset for {group}")
            continue
        x, y = centroid(devices)
        measured = (x - origin[0], y - origin[1])
        expected = (offset[0] * pitch_x, offset[1] * pitch_y)
        for axis, got, want in (("across", measured[0], expected[0]), ("up", measured[1], expected[1])):
            if abs(got - want) > GRID_UM + 1e-9:
                problems.append(f"{name}: centroid of {group} lies {got:+.4f} um {axis} from {reference}'s, "
                                f"where {want:+.4f} um is claimed (one grid step is {GRID_UM} um)")
    return problems


def check_dummies(primitive, devices):
    """Every row of a matched primitive begins and ends in a dummy tied to its rail."""
    name = primitive["name"]
    problems = []
    for index, row in enumerate(rows_of(devices)):
        for end, device in (("left", row[0]), ("right", row[-1])):
            if not _is_dummy(device, primitive["rail"]):
                problems.append(f"{name}: row {index} ends on the {end} in the device at {device.where()}, "
                                f"not in a dummy with every terminal on {primitive['rail']}")
    return problems


def _gaps(intervals, start, end):
    """Longest stretch of [start, end] that no interval covers."""
    longest = 0
    position = start
    for low, high in sorted(intervals):
        if low > position:
            longest = max(longest, low - position)
        position = max(position, high)
    return max(longest, end - position)


def check_ring(primitive, devices, geometry):
    """One closed loop of tap around every device of the primitive, contacted along each side."""
    name = primitive["name"]
    db = geometry.db
    scale = 1 / geometry.dbu
    points = [db.Point(round(device.x * scale), round(device.y * scale)) for device in devices]
    for outer, holes, polygon in geometry.rings():
        for hole_polygon in holes:
            if not all(hole_polygon.inside(point) for point in points):
                continue
            inner = hole_polygon.bbox()
            if hole_polygon.area() != inner.area() or polygon.num_points_hull() != 4:
                return [f"{name}: the guard ring around it is not a rectangle, which this check cannot read"]
            return _ring_sides(name, geometry, outer, inner)
    return [f"{name}: no closed guard ring of tap is one loop around all of its devices"]


def _ring_sides(name, geometry, outer, inner):
    db = geometry.db
    sides = {
        "bottom": (db.Box(inner.left, outer.bottom, inner.right, inner.bottom), "x"),
        "top": (db.Box(inner.left, inner.top, inner.right, outer.top), "x"),
        "left": (db.Box(outer.left, inner.bottom, inner.left, inner.top), "y"),
        "right": (db.Box(inner.right, inner.bottom, outer.right, inner.top), "y"),
    }
    layers = geometry.layers
    problems = []
    for side, (box, axis) in sides.items():
        band = geometry.db.Region(box)
        for layer in ("li", "met1"):
            if not (band - layers[layer]).is_empty():
                problems.append(f"{name}: the {side} side of its guard ring is not covered by {layer}")
        contacts = (layers["licon"] & band)
        if axis == "x":
            intervals = [(contact.bbox().left, contact.bbox().right) for contact in contacts.each()]
            gap = _gaps(intervals, box.left, box.right)
        else:
            intervals = [(contact.bbox().bottom, contact.bbox().top) for contact in contacts.each()]
            gap = _gaps(intervals, box.bottom, box.top)
        if geometry.um(gap) > MAX_CONTACT_GAP_UM + 1e-9:
            problems.append(f"{name}: the {side} side of its guard ring has {geometry.um(gap):.3f} um without a "
                            f"tap contact (at most {MAX_CONTACT_GAP_UM} um)")
    return problems


def check_dummy_ratio(primitive, groups):
    """A transmission gate's charge-cancelling switches, each the claimed share of its main switch."""
    ratio = primitive.get("dummy_ratio")
    if ratio is None:
        return []
    name = primitive["name"]
    nets = primitive["nets"]
    pooled = [group for group in groups if group not in nets]
    if pooled:
        return [f"{name}: groups {', '.join(pooled)} sit on the same nets, so no dummy ratio can be read"]
    mains = [group for group in groups if nets[group].get("d") != nets[group].get("s")]
    cancelling = [group for group in groups if nets[group].get("d") == nets[group].get("s")]
    if len(mains) != 1 or not cancelling:
        return [f"{name}: a dummy ratio is claimed but the groups are not one switch and its dummies"]
    main_area = sum(device.area for device in groups[mains[0]])
    problems = []
    for group in cancelling:
        share = sum(device.area for device in groups[group]) / main_area
        if abs(share - ratio) > 1e-3:
            problems.append(f"{name}: {group} has {share:.3f} of the gate area of {mains[0]}, "
                            f"where {ratio} is claimed")
    return problems


def check_primitive(primitive, geometry):
    name = primitive["name"]
    kind = "mos" if primitive["primitive"] in MOS_PRIMITIVES else "res"
    devices = [device for device in geometry.devices
               if device.kind == kind and _inside(device, primitive["box_um"])]
    if not devices:
        return [f"{name}: no device lies in its box {primitive['box_um']}"]
    groups, dummies, problems = classify(primitive, devices, kind)
    if problems:
        return problems
    fingers = primitive.get("fingers") or {}
    for group, found in groups.items():
        expected = sum(primitive["groups"][member] * fingers.get(member, 1) for member in group.split("+"))
        if len(found) != expected:
            problems.append(f"{name}: group {group} has {len(found)} devices in the layout, {expected} in its intent")
    kind_name = primitive["primitive"]
    if kind_name in CENTROID_PRIMITIVES or (kind_name == "ResistorArray" and primitive.get("centroid")):
        problems += check_centroids(primitive, groups, devices)
    if kind_name in MATCHED_PRIMITIVES:
        problems += check_dummies(primitive, devices)
    if kind_name == "TransmissionGate":
        problems += check_dummy_ratio(primitive, groups)
    problems += check_ring(primitive, devices, geometry)
    return problems


def check_cell(gds_path, intent_path=None):
    """All problems of one cell, each a line; an unreadable input raises IntentError."""
    gds_path = Path(gds_path)
    intent_path = Path(intent_path) if intent_path else gds_path.with_suffix(".intent.json")
    intent = read_intent(intent_path)
    geometry = Geometry(gds_path)
    cell = intent.get("cell")
    if cell != geometry.top:
        raise IntentError(f"{intent_path}: intent of cell {cell!r}, but the GDS holds {geometry.top!r}")
    problems = []
    for primitive in intent["primitives"]:
        problems += [f"{cell}: {line}" for line in check_primitive(primitive, geometry)]
    return problems, len(intent["primitives"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m citadel_flash.intent")
    parser.add_argument("gds", nargs="+", help="built GDS files, each with CELL.intent.json beside it")
    args = parser.parse_args(argv)
    failed = 0
    for path in args.gds:
        try:
            problems, count = check_cell(path)
        except IntentError as error:
            print(f"intent: FAIL {error}")
            failed += 1
            continue
        for line in problems:
            print(f"intent: FAIL {line}")
        if problems:
            failed += 1
        else:
            print(f"intent: ok {Path(path).stem}: {count} primitives")
    print(f"intent: {len(args.gds) - failed} of {len(args.gds)} cells keep their matching intent")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
