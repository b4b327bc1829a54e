"""Magic Tcl writing, device probing and the Magic batch runner."""

import hashlib
import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

# Magic's internal grid at magscale 1 2
UNIT_UM = 0.005

MAGIC_TIMEOUT_S = 600


class LayoutError(ValueError):
    """An illegal size or placement, named in the message."""


class ToolError(RuntimeError):
    """Magic could not be run or did not produce what it should."""


def units(value_um, name="value"):
    """Micrometres to internal units, refusing a value off the 5 nm grid."""
    scaled = value_um / UNIT_UM
    rounded = round(scaled)
    if abs(scaled - rounded) > 1e-6:
        raise LayoutError(f"{name} = {value_um} um is off the 5 nm grid")
    return int(rounded)


def micrometres(value_units):
    return value_units * UNIT_UM


@dataclass(frozen=True)
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.x2 < self.x1 or self.y2 < self.y1:
            raise LayoutError(f"rectangle {self.x1} {self.y1} {self.x2} {self.y2} is inverted")

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def cx(self):
        return (self.x1 + self.x2) // 2

    @property
    def cy(self):
        return (self.y1 + self.y2) // 2

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, margin):
        return Rect(self.x1 - margin, self.y1 - margin, self.x2 + margin, self.y2 + margin)

    def union(self, other):
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1),
                    max(self.x2, other.x2), max(self.y2, other.y2))

    def touches(self, other):
        return not (self.x2 < other.x1 or other.x2 < self.x1 or
                    self.y2 < other.y1 or other.y2 < self.y1)


# Devices

MOS_MODELS = ("nfet_01v8_lvt", "pfet_01v8_lvt")
RES_MODELS = {"res_high_po_0p35": 0.35, "res_high_po_0p69": 0.69, "res_high_po_1p41": 1.41,
              "res_high_po_2p85": 2.85, "res_high_po_5p73": 5.73}

# Kit minimums: pfet_01v8_lvt has no model below 0.35 um, nfet_01v8_lvt none under 0.42 um wide
MIN_LENGTH_UM = {"nfet_01v8_lvt": 0.15, "pfet_01v8_lvt": 0.35}
MIN_WIDTH_UM = {"nfet_01v8_lvt": 0.42, "pfet_01v8_lvt": 0.42}
MAX_WIDTH_UM = 20.0
# Magic's res_high_po_5p73 at L = 0.5 um fails P+ poly.1a in sign-off DRC, and 0.55 um passes
MIN_RES_LENGTH_UM = 0.55
MAX_RES_LENGTH_UM = 50.0
MAX_FINGERS = 16


@dataclass(frozen=True)
class Device:
    """One device that Magic's generator draws: a transistor of one or more fingers, or one resistor.

    width is the width of one finger.
    """

    model: str
    length: float
    width: float = 0.0
    fingers: int = 1

    def __post_init__(self):
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 1:
            raise LayoutError(f"nf = {self.fingers!r} of {self.model}; a finger count must be a whole number "
                              "of at least 1")
        if self.fingers > MAX_FINGERS:
            raise LayoutError(f"nf = {self.fingers} of {self.model} is over {MAX_FINGERS}; use more units")
        if self.model in MOS_MODELS:
            check_positive("W", self.width)
            check_positive("L", self.length)
            if self.length < MIN_LENGTH_UM[self.model] - 1e-9:
                raise LayoutError(f"L = {self.length} um of {self.model} is under the kit's minimum of "
                                  f"{MIN_LENGTH_UM[self.model]} um")
            if self.width < MIN_WIDTH_UM[self.model] - 1e-9:
                raise LayoutError(f"W = {self.width} um of {self.model} is under the kit's minimum of "
                                  f"{MIN_WIDTH_UM[self.model]} um")
            if self.width > MAX_WIDTH_UM:
                raise LayoutError(f"W = {self.width} um of one unit is over {MAX_WIDTH_UM} um; use more units")
            units(self.width, "W")
            units(self.length, "L")
        elif self.model in RES_MODELS:
            if self.fingers != 1:
                raise LayoutError(f"{self.model} takes no fingers (nf = {self.fingers}); use more units")
            check_positive("L", self.length)
            if self.width and abs(self.width - RES_MODELS[self.model]) > 1e-9:
                raise LayoutError(f"W = {self.width} um does not fit {self.model}, "
                                  f"whose width is {RES_MODELS[self.model]} um")
            if not MIN_RES_LENGTH_UM <= self.length <= MAX_RES_LENGTH_UM:
                raise LayoutError(f"L = {self.length} um of {self.model} is outside "
                                  f"{MIN_RES_LENGTH_UM} to {MAX_RES_LENGTH_UM} um")
            units(self.length, "L")
        else:
            raise LayoutError(f"model {self.model!r} is not one this library draws "
                              f"({', '.join(MOS_MODELS + tuple(RES_MODELS))})")

    @property
    def is_mos(self):
        return self.model in MOS_MODELS

    @property
    def is_pfet(self):
        return self.model == "pfet_01v8_lvt"

    @property
    def gencell(self):
        return f"sky130::sky130_fd_pr__{self.model}"

    def parameters(self):
        if self.is_mos:
            return {"w": f"{self.width:g}", "l": f"{self.length:g}", "m": 1, "nf": self.fingers, "guard": 0,
                    "topc": 0, "botc": 1}
        return {"l": f"{self.length:g}", "m": 1, "nx": 1, "guard": 0}

    def key(self):
        fingers = f"_nf{self.fingers}" if self.fingers > 1 else ""
        return f"{self.model}_w{self.width:g}_l{self.length:g}{fingers}"


def check_positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LayoutError(f"{name} must be a number, got {value!r}")
    if not value > 0:
        raise LayoutError(f"{name} must be positive, got {value}")


@dataclass
class DeviceShape:
    """A generated device seen from its origin: placement offset, outline and terminal metal."""

    offset: tuple
    outline: Rect
    diffusion: Rect
    terminals: dict


# Tcl writer

@dataclass
class Script:
    top: str
    lines: list = field(default_factory=list)

    def header(self):
        return ["snap internal", f"cellname rename (UNNAMED) {self.top}", f"load {self.top}",
                "select top cell", "edit", "drc off"]

    def device(self, device, name, origin, shape):
        """Place a generated device so that its own origin lands on origin."""
        x = origin[0] - shape.offset[0]
        y = origin[1] - shape.offset[1]
        params = " ".join(f"{key} {value}" for key, value in device.parameters().items())
        self.lines.append(f"set p [{device.gencell}_defaults]")
        self.lines.append(f"set p [dict merge $p [dict create {params}]]")
        self.lines.append(f"box position {x} {y}")
        self.lines.append(f"magic::gencell {device.gencell} {name} {{*}}$p")

    def paint(self, layer, rect):
        self.lines.append(f"box {rect.x1} {rect.y1} {rect.x2} {rect.y2}")
        self.lines.append(f"paint {layer}")

    def port(self, name, layer, rect, index):
        self.lines.append(f"box {rect.x1} {rect.y1} {rect.x2} {rect.y2}")
        self.lines.append(f"paint {layer}")
        self.lines.append(f"label {name} FreeSans 0.2um 0 0 0 c {layer}")
        self.lines.append(f"port {name} make {index}")
        self.lines.append(f"port {name} use signal")

    def label(self, name, layer, rect):
        """A plain label on metal already drawn under rect: it names the net and makes no port."""
        self.lines.append(f"box {rect.x1} {rect.y1} {rect.x2} {rect.y2}")
        self.lines.append(f"label {name} FreeSans 0.2um 0 0 0 c {layer}")

    def text(self, gds_path):
        return "\n".join(self.header() + self.lines + [
            "select top cell", "writeall force", f"gds write {gds_path}", "quit -noprompt", ""])


def magicrc():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ToolError("PDK_ROOT is not set, so Magic's sky130A setup cannot be found")
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise ToolError(f"Magic's setup file {path} is missing")
    return path


def run_magic(tcl_text, workdir):
    """Run a Tcl script in Magic in batch mode, in workdir; returns the output."""
    if shutil.which("magic") is None:
        raise ToolError("magic is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / "run.tcl"
    script.write_text(tcl_text)
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "run.tcl"],
                                cwd=workdir, capture_output=True, text=True, timeout=MAGIC_TIMEOUT_S,
                                stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as error:
        raise ToolError(f"Magic did not finish {script} within {MAGIC_TIMEOUT_S} s") from error
    output = result.stdout + result.stderr
    (workdir / "magic.out").write_text(output)
    if result.returncode != 0:
        raise ToolError(f"Magic exited with {result.returncode} on {script}; see {workdir / 'magic.out'}")
    return output


# Device probing

# Bumped whenever the probe's reading of a .mag file changes, so that older cached shapes are redrawn
PROBE_VERSION = 3

# A .mag file without a magscale line is written in lambda, 10 nm in sky130A, two internal units
LAMBDA_UNITS = 2


def _mag_scale(text, where):
    """Internal units per .mag coordinate: the magscale line's ratio of lambda, or lambda itself."""
    lines = [line.split() for line in text.splitlines() if line.startswith("magscale")]
    if not lines:
        return Fraction(LAMBDA_UNITS)
    if len(lines) > 1:
        raise ToolError(f"{where}: {len(lines)} magscale lines, expected at most one")
    words = lines[0]
    if len(words) != 3 or not all(word.isdigit() and int(word) > 0 for word in words[1:]):
        raise ToolError(f"{where}: magscale line {' '.join(words)!r} is not two positive whole numbers")
    return Fraction(int(words[1]) * LAMBDA_UNITS, int(words[2]))


def _scaled(value, scale, where):
    result = int(value) * scale
    if result.denominator != 1:
        raise ToolError(f"{where}: coordinate {value} at scale {scale} falls off the 5 nm grid")
    return int(result)


def read_mag(text, where="a .mag file"):
    """Layer rectangles and subcell placements of a .mag file, in internal units whatever its scale.

    Returns (layers, uses): layers maps a layer name to its rectangles, and uses maps an instance
    name to (cell name, (dx, dy), (a, b, d, e)), the offset and rotation of its transform.
    """
    if not text.startswith("magic"):
        raise ToolError(f"{where} does not begin with the word magic")
    scale = _mag_scale(text, where)
    layers = {}
    uses = {}
    layer = None
    use = None
    for number, line in enumerate(text.splitlines(), 1):
        heading = re.match(r"<< (\S+) >>$", line)
        if heading:
            layer = heading.group(1)
            use = None
            continue
        words = line.split()
        if not words:
            continue
        if words[0] == "rect" and layer:
            if len(words) != 5 or not all(re.fullmatch(r"-?\d+", word) for word in words[1:]):
                raise ToolError(f"{where}:{number}: cannot read {line!r}")
            x1, y1, x2, y2 = (_scaled(word, scale, where) for word in words[1:])
            layers.setdefault(layer, []).append(Rect(x1, y1, x2, y2))
        elif words[0] == "use":
            # a fourth word, when present, is the library path of the subcell
            if len(words) not in (3, 4):
                raise ToolError(f"{where}:{number}: cannot read {line!r}")
            use = words[2]
            uses[use] = (words[1], None, None)
            layer = None
        elif words[0] == "transform" and use:
            if len(words) != 7 or not all(re.fullmatch(r"-?\d+", word) for word in words[1:]):
                raise ToolError(f"{where}:{number}: cannot read {line!r}")
            offset = (_scaled(words[3], scale, where), _scaled(words[6], scale, where))
            rotation = tuple(int(words[index]) for index in (1, 2, 4, 5))
            uses[use] = (uses[use][0], offset, rotation)
            use = None
    unplaced = sorted(name for name, (_, offset, _) in uses.items() if offset is None)
    if unplaced:
        raise ToolError(f"{where}: instances {', '.join(unplaced)} have no transform")
    return layers, uses


def _merged(rects):
    """Bounding boxes of the touching groups of rectangles."""
    groups = []
    for rect in rects:
        joined = [group for group in groups if any(rect.touches(other) for other in group)]
        merged = [rect]
        for group in joined:
            merged.extend(group)
            groups.remove(group)
        groups.append(merged)
    boxes = []
    for group in groups:
        box = group[0]
        for rect in group[1:]:
            box = box.union(rect)
        boxes.append(box)
    return boxes


def shape_from_mag(device, text, offset, where="a .mag file"):
    layers, _ = read_mag(text, where)
    drawn = [rect for name, rects in layers.items() if name != "checkpaint" for rect in rects]
    if not drawn:
        raise ToolError(f"the generated {device.key()} holds no geometry")
    outline = drawn[0]
    for rect in drawn[1:]:
        outline = outline.union(rect)
    metal = _merged(layers.get("metal1", []))

    if device.is_mos:
        diffusion_layer = "pdiff" if device.is_pfet else "ndiff"
        diffusion = _merged(layers.get(diffusion_layer, []))
        if len(metal) != 2 * device.fingers + 1 or not diffusion:
            raise ToolError(f"the generated {device.key()} has {len(metal)} metal1 shapes, expected "
                            f"{2 * device.fingers + 1} ({device.fingers + 1} contact stripes and "
                            f"{device.fingers} gate pads)")
        diffusion_box = diffusion[0]
        for rect in diffusion[1:]:
            diffusion_box = diffusion_box.union(rect)
        by_height = sorted(metal, key=lambda rect: rect.cy)
        gates = sorted(by_height[:device.fingers], key=lambda rect: rect.cx)
        stripes = sorted(by_height[device.fingers:], key=lambda rect: rect.cx)
        if max(gate.y2 for gate in gates) >= min(stripe.y1 for stripe in stripes):
            raise ToolError(f"the generated {device.key()} has its gate pads beside its contact stripes, "
                            "not below them")
        terminals = {"left": stripes[0], "right": stripes[-1], "gate": gates[0]}
        terminals.update({f"sd{index}": stripe for index, stripe in enumerate(stripes[1:-1], 1)})
        terminals.update({f"gate{index}": gate for index, gate in enumerate(gates[1:], 1)})
    else:
        body = _merged(layers.get("xpolycontact", []) + layers.get("ppolyres", []))
        if len(metal) != 2 or not body:
            raise ToolError(f"the generated {device.key()} has {len(metal)} metal1 pads, expected 2")
        diffusion_box = body[0]
        for rect in body[1:]:
            diffusion_box = diffusion_box.union(rect)
        bottom, top = sorted(metal, key=lambda rect: rect.cy)
        terminals = {"top": top, "bottom": bottom}
    return DeviceShape(offset=offset, outline=outline, diffusion=diffusion_box, terminals=terminals)


def probe(devices, cache_dir):
    """Generate each device once in Magic and read back its geometry; cached by parameters."""
    cache_dir = Path(cache_dir)
    cache_dir.mkdir(parents=True, exist_ok=True)
    devices = sorted(set(devices), key=lambda device: device.key())
    shapes = {}
    missing = []
    for device in devices:
        cached = cache_dir / f"{device.key()}.json"
        data = json.loads(cached.read_text()) if cached.is_file() else {}
        if data.get("version") == PROBE_VERSION:
            shapes[device] = DeviceShape(
                offset=tuple(data["offset"]), outline=Rect(*data["outline"]),
                diffusion=Rect(*data["diffusion"]),
                terminals={name: Rect(*box) for name, box in data["terminals"].items()})
        else:
            missing.append(device)
    if not missing:
        return shapes

    digest = hashlib.sha1("".join(device.key() for device in missing).encode()).hexdigest()[:10]
    workdir = cache_dir / f"run_{digest}"
    if workdir.exists():
        shutil.rmtree(workdir)
    # Each device gets a top cell of its own, so that the scale Magic picks for one file, and with
    # it the offset read back, never depends on which other devices share the run.
    script = Script(top="probe")
    for index, device in enumerate(missing):
        params = " ".join(f"{key} {value}" for key, value in device.parameters().items())
        script.lines += [f"load probe{index}", "select top cell", "edit"]
        script.lines.append(f"set p [{device.gencell}_defaults]")
        script.lines.append(f"set p [dict merge $p [dict create {params}]]")
        script.lines.append("box position 0 0")
        script.lines.append(f"magic::gencell {device.gencell} device{index} {{*}}$p")
    text = "\n".join(script.header() + script.lines + ["writeall force", "quit -noprompt", ""])
    run_magic(text, workdir)

    for index, device in enumerate(missing):
        top_path = workdir / f"probe{index}.mag"
        if not top_path.is_file():
            raise ToolError(f"Magic wrote no {top_path} for {device.key()}; see {workdir / 'magic.out'}")
        _, uses = read_mag(top_path.read_text(), top_path)
        if f"device{index}" not in uses:
            raise ToolError(f"Magic did not place the probe of {device.key()}; see {workdir / 'magic.out'}")
        cell, offset, rotation = uses[f"device{index}"]
        if rotation != (1, 0, 0, 1):
            raise ToolError(f"{top_path}: the probe of {device.key()} is placed turned {rotation}")
        cell_path = workdir / f"{cell}.mag"
        if not cell_path.is_file():
            raise ToolError(f"Magic wrote no {cell_path} for {device.key()}")
        shape = shape_from_mag(device, cell_path.read_text(), offset, cell_path)
        shapes[device] = shape
        cached = cache_dir / f"{device.key()}.json"
        cached.write_text(json.dumps({
            "version": PROBE_VERSION,
            "offset": list(shape.offset),
            "outline": [shape.outline.x1, shape.outline.y1, shape.outline.x2, shape.outline.y2],
            "diffusion": [shape.diffusion.x1, shape.diffusion.y1, shape.diffusion.x2, shape.diffusion.y2],
            "terminals": {name: [box.x1, box.y1, box.x2, box.y2] for name, box in shape.terminals.items()},
        }))
    return shapes
