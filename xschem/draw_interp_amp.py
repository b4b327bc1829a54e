"""Writes xschem/interp_amp.sch: python3 xschem/draw_interp_amp.py"""

from pathlib import Path

HEADER = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
"""

MOS_AREAS = """ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0"""

FINGER_AREAS = """ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0"""

# pin offsets of the kit symbols, unrotated and unflipped
NFET_PINS = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
RES_PINS = {"p": (0, -30), "m": (0, 30), "b": (-20, 0)}

LEFT = -1400
RIGHT = 1300
VDD_Y = -560
OUTN_Y = -400
OUTP_Y = -360
PAIR_Y = -200
DEGEN_Y = -100
TB_Y = -140
BUS_Y = {"INP": 0, "REFP": 40, "INN": 80, "REFN": 120}
TAIL_Y = 260
VBA_Y = 340
VSS_Y = 400


def place(offset, origin, rotation=0, flip=False):
    x, y = offset
    if flip:
        x = -x
    for _ in range(rotation):
        x, y = -y, x
    return origin[0] + x, origin[1] + y


class Sheet:
    def __init__(self):
        self.texts = []
        self.instances = []
        self.segments = []
        self.pins = []
        self.labels = 0
        self.places = []

    def text(self, words, x, y, size=0.4):
        self.texts.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def port(self, kind, net, x, y, flip=False):
        number = len(self.pins) + 1
        self.pins.append(f"C {{{kind}.sym}} {x} {y} 0 {int(flip)} {{name=p{number} lab={net}}}")

    def label(self, net, x, y, on_wire=False, flip=False):
        self.labels += 1
        self.places.append(((x, y), net))
        symbol = "lab_wire" if on_wire else "lab_pin"
        self.instances.append(f"C {{{symbol}.sym}} {x} {y} 0 {int(flip)} "
                              f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def wire(self, net, *points):
        for start, end in zip(points, points[1:]):
            self.segments.append((start, end, net))

    def nfet(self, name, x, y, width, length, mult, flip=False, fingers=1):
        areas = MOS_AREAS if fingers == 1 else FINGER_AREAS
        self.instances.append(
            f"C {{sky130_fd_pr/nfet_01v8_lvt.sym}} {x} {y} 0 {int(flip)} {{name={name}\n"
            f"W={width}\nL={length}\nnf={fingers}\nmult={mult}\n{areas}\n"
            f"model=nfet_01v8_lvt\nspiceprefix=X\n}}")
        pins = {pin: place(offset, (x, y), flip=flip) for pin, offset in NFET_PINS.items()}
        body = pins["b"]
        # a long stub runs between the symbol's texts and keeps the label clear of them
        stub = (body[0] + (-100 if flip else 100), body[1])
        self.wire("VSS", body, stub)
        self.label("VSS", *stub, flip=not flip)
        return {pin: pins[pin] for pin in "dgs"}

    def resistor(self, name, model, x, y, length, rotation=0, flip=False):
        self.instances.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} {rotation} {int(flip)} {{name={name}\n"
            f"L={length}\nmodel={model}\nspiceprefix=X\nmult=1}}")
        pins = {pin: place(offset, (x, y), rotation, flip) for pin, offset in RES_PINS.items()}
        body = pins["b"]
        direction = (body[0] - x, body[1] - y)
        stub = (body[0] + direction[0], body[1] + direction[1])
        self.wire("VSS", body, stub)
        self.label("VSS", *stub, flip=direction[0] > 0)
        return pins

    def split(self):
        """Break every wire where another wire ends on it, so that each junction is an end point."""
        ends = {}
        for start, end, net in self.segments:
            for point in (start, end):
                ends.setdefault(point, set()).add(net)
        result = []
        for start, end, net in self.segments:
            inside = []
            for point, nets in ends.items():
                if point in (start, end) or not on_segment(point, start, end):
                    continue
                if nets != {net}:
                    raise ValueError(f"{sorted(nets)} ends on {net} at {point}")
                inside.append(point)
            inside.sort(key=lambda point: abs(point[0] - start[0]) + abs(point[1] - start[1]))
            chain = [start, *inside, end]
            result.extend((a, b, net) for a, b in zip(chain, chain[1:]))
        return result

    def check_labels(self):
        for point, net in self.places:
            for start, end, other in self.segments:
                if other != net and (point in (start, end) or on_segment(point, start, end)):
                    raise ValueError(f"label {net} at {point} touches {other}")

    def write(self, path):
        self.check_labels()
        lines = [HEADER.rstrip("\n"), *self.texts, *self.pins, *self.instances]
        for (x1, y1), (x2, y2), net in self.split():
            lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")
        Path(path).write_text("\n".join(lines) + "\n")


def on_segment(point, start, end):
    (x, y), (x1, y1), (x2, y2) = point, start, end
    if x1 == x2 == x:
        return min(y1, y2) < y < max(y1, y2)
    if y1 == y2 == y:
        return min(x1, x2) < x < max(x1, x2)
    return False


def draw():
    sheet = Sheet()
    sheet.text("Generated by xschem/draw_interp_amp.py. Edit the script and run it again, "
               "because changes made here are overwritten.", LEFT, -700, 0.3)
    sheet.text("Loads", -900, -640)
    sheet.text("INP against REFP", -1060, -300)
    sheet.text("Negative gm", -100, -300)
    sheet.text("INN against REFN", 640, -300)
    sheet.text("Tails and bias", -1340, 180)

    # ports, in the order of the symbol
    for net, y in (("INP", BUS_Y["INP"]), ("INN", BUS_Y["INN"]), ("REFP", BUS_Y["REFP"]),
                   ("REFN", BUS_Y["REFN"]), ("VBA", VBA_Y)):
        sheet.port("ipin", net, LEFT, y)
    sheet.port("opin", "OUTP", RIGHT, OUTP_Y)
    sheet.port("opin", "OUTN", RIGHT, OUTN_Y)
    sheet.port("iopin", "VDD", LEFT, VDD_Y, flip=True)
    sheet.port("iopin", "VSS", LEFT, VSS_Y, flip=True)

    # loads
    rln = sheet.resistor("RLN", "res_high_po_2p85", -830, -480, 12.3)
    rlp = sheet.resistor("RLP", "res_high_po_2p85", 830, -480, 12.3, flip=True)
    sheet.wire("VDD", (LEFT, VDD_Y), (rln["p"][0], VDD_Y), (rlp["p"][0], VDD_Y))
    sheet.wire("VDD", rln["p"], (rln["p"][0], VDD_Y))
    sheet.wire("VDD", rlp["p"], (rlp["p"][0], VDD_Y))
    sheet.wire("OUTN", rln["m"], (rln["m"][0], OUTN_Y))
    sheet.wire("OUTP", rlp["m"], (rlp["m"][0], OUTP_Y))

    # positive pairs and negative gm stage, left to right
    columns = [
        ("MA1", -1000, False, 8, 0.3, 4, "OUTN", "INP", "SA1"),
        ("MA2", -700, False, 8, 0.3, 4, "OUTP", "REFP", "SA2"),
        ("MB1", -400, False, 1, 0.5, 2, "OUTP", "INP", "TB"),
        ("MB2", -200, False, 1, 0.5, 2, "OUTN", "REFP", "TB"),
        ("MB4", 200, True, 1, 0.5, 2, "OUTP", "REFN", "TB"),
        ("MB3", 400, True, 1, 0.5, 2, "OUTN", "INN", "TB"),
        ("MA4", 700, True, 8, 0.3, 4, "OUTN", "REFN", "SA4"),
        ("MA3", 1000, True, 8, 0.3, 4, "OUTP", "INN", "SA3"),
    ]
    output_y = {"OUTN": OUTN_Y, "OUTP": OUTP_Y}
    drains, gates, sources = {}, {}, {}
    for name, x, flip, width, length, mult, drain, gate, source in columns:
        pins = sheet.nfet(name, x, PAIR_Y, width, length, mult, flip, fingers=2 if name.startswith("MA") else 1)
        sheet.wire(drain, pins["d"], (pins["d"][0], output_y[drain]))
        sheet.wire(gate, pins["g"], (pins["g"][0], BUS_Y[gate]))
        drains.setdefault(drain, []).append(pins["d"][0])
        gates.setdefault(gate, []).append(pins["g"][0])
        sources.setdefault(source, []).append(pins["s"])

    for net, y in output_y.items():
        sheet.wire(net, (min(drains[net]), y), (RIGHT, y))
    for net, y in BUS_Y.items():
        sheet.wire(net, (LEFT, y), (max(gates[net]), y))

    # degeneration between the sources of each pair
    rs1 = sheet.resistor("RS1", "res_high_po_5p73", -830, DEGEN_Y, 0.55, rotation=3)
    rs2 = sheet.resistor("RS2", "res_high_po_5p73", 830, DEGEN_Y, 0.55, rotation=1, flip=True)
    for net, resistor_pin in (("SA1", rs1["p"]), ("SA2", rs1["m"]), ("SA3", rs2["p"]), ("SA4", rs2["m"])):
        x = sources[net][0][0]
        sheet.wire(net, resistor_pin, (x, DEGEN_Y))

    # tails on VBA
    tails = [
        ("MTR", -1240, False, 1, "VBA"),
        ("MT1A", -1000, False, 4, "SA1"),
        ("MT1B", -700, False, 4, "SA2"),
        ("MTB", -20, False, 1, "TB"),
        ("MT2B", 700, True, 4, "SA4"),
        ("MT2A", 1000, True, 4, "SA3"),
    ]
    corners, grounds = [], []
    for name, x, flip, mult, drain in tails:
        pins = sheet.nfet(name, x, TAIL_Y, 18, 0.5, mult, flip)
        step = 20 if flip else -20
        corner = (pins["g"][0] + step, TAIL_Y)
        sheet.wire("VBA", pins["g"], corner, (corner[0], VBA_Y))
        sheet.wire("VSS", pins["s"], (pins["s"][0], VSS_Y))
        corners.append(corner[0])
        grounds.append(pins["s"][0])
        if drain == "VBA":
            sheet.wire("VBA", pins["d"], (pins["d"][0], TAIL_Y - 60), (corner[0], TAIL_Y - 60), corner)
        elif drain == "TB":
            sheet.wire("TB", pins["d"], (pins["d"][0], TB_Y))
        else:
            sheet.wire(drain, sources[drain][0], (sources[drain][0][0], DEGEN_Y), pins["d"])
    sheet.wire("VBA", (LEFT, VBA_Y), (max(corners), VBA_Y))
    sheet.wire("VSS", (LEFT, VSS_Y), (max(grounds), VSS_Y))
    tb_x = [x for x, _ in sources["TB"]]
    sheet.wire("TB", (min(tb_x), TB_Y), (max(tb_x), TB_Y))
    for point in sources["TB"]:
        sheet.wire("TB", point, (point[0], TB_Y))

    # names of the inner nets
    for net, x, y in (("SA1", -920, DEGEN_Y), ("SA2", -760, DEGEN_Y), ("SA3", 920, DEGEN_Y),
                      ("SA4", 760, DEGEN_Y), ("TB", -300, TB_Y)):
        sheet.label(net, x, y, on_wire=True)
    for net, y in (("OUTN", OUTN_Y), ("OUTP", OUTP_Y)):
        sheet.label(net, RIGHT - 80, y, on_wire=True)
    return sheet


if __name__ == "__main__":
    draw().write(Path(__file__).resolve().parent / "interp_amp.sch")
