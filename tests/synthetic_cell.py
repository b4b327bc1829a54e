"""Small hand-drawn cells for the intent check's tests: unit transistors in a row inside a ptap ring."""

import json

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
LI_LABEL = (67, 5)
MET1 = (68, 20)

PITCH_UM = 1.0


def pair_units(pattern="ABBA", dummies=1):
    """Unit nets (gate, left, right) of a DiffPair row, dummies on VSS at both ends."""
    nets = {"A": ("INP", "OUTN", "TAIL"), "B": ("INN", "OUTP", "TAIL")}
    dummy = ("VSS", "VSS", "VSS")
    return [dummy] * dummies + [nets[letter] for letter in pattern] + [dummy] * dummies


def pair_intent(cell, box):
    return {
        "cell": cell,
        "primitives": [{
            "primitive": "DiffPair", "name": "pair", "rail": "VSS", "box_um": box,
            "groups": {"MA": 2, "MB": 2}, "fingers": {"MA": 1, "MB": 1},
            "nets": {"MA": {"d": "OUTN", "g": "INP", "s": "TAIL", "b": "VSS"},
                     "MB": {"d": "OUTP", "g": "INN", "s": "TAIL", "b": "VSS"}},
            "centroid_offset": {"MA": [0.0, 0.0], "MB": [0.0, 0.0]},
        }],
    }


class Drawing:
    def __init__(self, cell):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def label(self, text, x, y):
        self.top.shapes(self.layout.layer(*LI_LABEL)).insert(db.DText(text, x, y))

    def terminal(self, net, x1, y1, x2, y2, contact):
        """li over a contact, labelled with its net unless the net is None."""
        self.box(LICON, *contact)
        self.box(LI, x1, y1, x2, y2)
        if net is not None:
            self.label(net, (x1 + x2) / 2, (y1 + y2) / 2)

    def unit(self, x, nets, shift=0.0, width=1.0):
        """One nfet finger, W 1 um and L 0.15 um, its gate centred at x + 0.3 + shift, y 0.5."""
        x += shift
        gate, left, right = nets
        self.box(DIFF, x, 0.0, x + 0.6, width)
        self.box(POLY, x + 0.225, -0.13, x + 0.375, 1.5)
        self.box(POLY, x + 0.2, 1.2, x + 0.4, 1.5)
        self.terminal(gate, x + 0.2, 1.22, x + 0.4, 1.48, (x + 0.215, 1.265, x + 0.385, 1.435))
        self.terminal(left, x + 0.02, 0.3, x + 0.21, 0.7, (x + 0.03, 0.415, x + 0.2, 0.585))
        self.terminal(right, x + 0.39, 0.3, x + 0.58, 0.7, (x + 0.4, 0.415, x + 0.57, 0.585))

    def ring(self, inner, width=0.3, slit=0.0, left_contacts=None):
        """A ptap ring around inner, contacted every 0.34 um; slit cuts its left side, and
        left_contacts gives the lower edges of the left side's contacts instead."""
        x1, y1, x2, y2 = inner
        outer = (x1 - width, y1 - width, x2 + width, y2 + width)
        middle = (y1 + y2) / 2
        sides = [
            (outer[0], outer[1], outer[2], y1), (outer[0], y2, outer[2], outer[3]),
            (x2, y1, outer[2], y2),
        ]
        if slit:
            sides += [(outer[0], y1, x1, middle), (outer[0], middle + slit, x1, y2)]
        else:
            sides.append((outer[0], y1, x1, y2))
        for side in sides:
            self.box(TAP, *side)
            self.box(LI, *side)
            self.box(MET1, *side)
        inset = (width - 0.17) / 2

        def along(start, end):
            position = start + 0.1
            while position + 0.17 <= end - 0.1:
                yield position
                position += 0.34

        for x in along(x1, x2):
            self.box(LICON, x, outer[1] + inset, x + 0.17, outer[1] + inset + 0.17)
            self.box(LICON, x, y2 + inset, x + 0.17, y2 + inset + 0.17)
        for y in along(y1, y2):
            self.box(LICON, x2 + inset, y, x2 + inset + 0.17, y + 0.17)
        for y in (along(y1, y2) if left_contacts is None else left_contacts):
            self.box(LICON, outer[0] + inset, y, outer[0] + inset + 0.17, y + 0.17)
        self.label("VSS", (outer[0] + outer[2]) / 2, outer[1] + width / 2)

    def write(self, path):
        self.layout.write(str(path))


def write_pair(directory, cell="synthetic", pattern="ABBA", shifts=None, slit=0.0, left_contacts=None,
               unit_nets=None, ring=True):
    """Draw a DiffPair row in a ring; shifts maps a unit index (dummies counted) to an x shift in um."""
    drawing = Drawing(cell)
    units = unit_nets or pair_units(pattern)
    for index, nets in enumerate(units):
        drawing.unit(index * PITCH_UM, nets, (shifts or {}).get(index, 0.0))
    width = (len(units) - 1) * PITCH_UM + 0.6
    inner = (-0.5, -0.6, width + 0.5, 2.0)
    if ring:
        drawing.ring(inner, slit=slit, left_contacts=left_contacts)
    gds = directory / f"{cell}.gds"
    drawing.write(gds)
    intent = pair_intent(cell, [-0.2, -0.3, width + 0.2, 1.7])
    (directory / f"{cell}.intent.json").write_text(json.dumps(intent))
    return gds


def tgate_units(input_dummies=2, switches=4, output_dummies=2):
    """Unit nets of the nmos half of a transmission gate: input dummies, switch, output dummies."""
    return ([("CLKB", "IN", "IN")] * input_dummies + [("CLK", "IN", "OUT")] * switches
            + [("CLKB", "OUT", "OUT")] * output_dummies)


def write_tgate(directory, units, widths=None, claimed=(4, 2, 2), cell="synthetic"):
    """Draw the nmos half of a transmission gate in a ring; widths maps a unit index to its W in um."""
    drawing = Drawing(cell)
    for index, nets in enumerate(units):
        drawing.unit(index * PITCH_UM, nets, width=(widths or {}).get(index, 1.0))
    width = (len(units) - 1) * PITCH_UM + 0.6
    drawing.ring((-0.5, -0.6, width + 0.5, 2.0))
    gds = directory / f"{cell}.gds"
    drawing.write(gds)
    switches, input_dummies, output_dummies = claimed
    intent = {"cell": cell, "primitives": [{
        "primitive": "TransmissionGate", "name": "tgate_nmos", "rail": "VSS",
        "box_um": [-0.2, -0.3, width + 0.2, 1.7],
        "groups": {"MN": switches, "MNDI": input_dummies, "MNDO": output_dummies},
        "nets": {"MN": {"d": "OUT", "g": "CLK", "s": "IN", "b": "VSS"},
                 "MNDI": {"d": "IN", "g": "CLKB", "s": "IN", "b": "VSS"},
                 "MNDO": {"d": "OUT", "g": "CLKB", "s": "OUT", "b": "VSS"}},
        "dummy_ratio": 0.5,
    }]}
    (directory / f"{cell}.intent.json").write_text(json.dumps(intent))
    return gds
