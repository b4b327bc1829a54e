"""Transmission gate: an nfet and a pfet switch in parallel, with optional half-size dummy switches."""

from ..magic import MIN_LENGTH_UM, LayoutError
from . import Member, Transistors
from .row import Unit, UnitRow

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"


def _nets(member):
    return dict(member.nets)


class TransmissionGateHalf(Transistors):
    """One switch of a transmission gate and its dummy switches, in a ring of the switch's own well type.

    The input dummy, the switch and the output dummy are placed left to right. The row ends in no
    rail dummies, because the half-size devices at its ends are switches that cancel charge.
    """

    primitive = "TransmissionGate"

    # dummies of an odd switch are half its width
    one_width = False

    def __init__(self, gate, part, switch, dummy_switches, mirrored):
        self.gate = gate
        self.part = part
        self.switch = switch
        self.dummy_switches = tuple(dummy_switches)
        super().__init__(f"{gate.name}_{part}", [switch, *self.dummy_switches], dummies=0, mirrored=mirrored)

    def sequence(self):
        if not self.dummy_switches:
            return [self.switch.name] * self.switch.units
        input_dummy, output_dummy = self.dummy_switches
        return ([input_dummy.name] * input_dummy.units + [self.switch.name] * self.switch.units
                + [output_dummy.name] * output_dummy.units)

    def row(self):
        """Switch units turn alternately, the first with its input side towards the input dummy."""
        by_name = {member.name: member for member in self.members}
        ends = (self.gate.input_net, self.gate.output_net)
        units = []
        turn = 0
        for name in self.sequence():
            member = by_name[name]
            if member is self.switch:
                left, right = ends if turn % 2 == 0 else ends[::-1]
                turn += 1
            else:
                left = right = member.net("d")
            units.append(Unit(member.device(), name, {"left": left, "right": right, "gate": member.net("g")}))
        return UnitRow(self.name, units, self.rail, self.ring_kind, self.folds(), self.dummies, self.mirrored)

    def intent(self):
        unit = self.switch
        return {
            "primitive": self.primitive,
            "name": self.name,
            "part": self.part,
            "model": self.model,
            "unit": {"w": unit.width, "l": unit.length, "nf": unit.fingers},
            "mirrored": self.mirrored,
            "groups": {member.name: member.units for member in self.members},
            "nets": {member.name: {terminal: member.net(terminal) for terminal in "dgsb"}
                     for member in self.members},
            "fingers": {member.name: member.fingers for member in self.members},
            "pattern": "".join(self._letters()),
            "dummies": self.dummies,
            "ring": self.ring_kind,
            "rail": self.rail,
            "device_ratio": self.gate.device_ratio,
            "dummy_ratio": self.gate.dummy_ratio,
        }


class TransmissionGate:
    """An nfet switch on CLK and a pfet switch on CLKB between the same two nets.

    One ring takes one well type, so the gate comes as two halves (nmos and pmos) that a floorplan
    places side by side in two groups of one tier, nmos on the left. The pmos half is drawn as the
    mirror image of the nmos half, so that the two output ends meet at the axis between them.
    Each dummy pair is given as (input side, output side).
    """

    def __init__(self, name, nfet, pfet, nfet_dummies=(), pfet_dummies=(), mirrored=False):
        self.name = name
        switches = {"nfet": nfet, "pfet": pfet}
        dummies = {"nfet_dummies": tuple(nfet_dummies or ()), "pfet_dummies": tuple(pfet_dummies or ())}

        # members and models
        for parameter, member in switches.items():
            self._check_member(parameter, member)
        for parameter, pair in dummies.items():
            if len(pair) not in (0, 2):
                raise LayoutError(f"{name}: {parameter} takes an input and an output dummy, got {len(pair)} devices")
            for member in pair:
                self._check_member(parameter, member)
        for parameter, model in (("nfet", NFET), ("pfet", PFET)):
            member = switches[parameter]
            if member.model != model:
                raise LayoutError(f"{name}: {parameter} {member.name} is {member.model}; the {parameter} switch "
                                  f"must be {model}")
            for dummy in dummies[f"{parameter}_dummies"]:
                if dummy.model != model:
                    raise LayoutError(f"{name}: {parameter}_dummies {dummy.name} is {dummy.model}, but its switch "
                                      f"{member.name} is {model}; one half takes one model")
        if pfet.length < MIN_LENGTH_UM[PFET] - 1e-9:
            raise LayoutError(f"{name}: pfet {pfet.name} has L = {pfet.length} um, under the {MIN_LENGTH_UM[PFET]} um "
                              f"that {PFET} allows")

        # half-size dummies
        given = [bool(pair) for pair in dummies.values()]
        if any(given) and not all(given):
            missing = [parameter for parameter, pair in dummies.items() if not pair][0]
            raise LayoutError(f"{name}: {missing} is empty; dummy switches go on both switches or on neither")
        if all(given):
            for parameter, member in switches.items():
                for dummy in dummies[f"{parameter}_dummies"]:
                    self._check_half(f"{parameter}_dummies", dummy, member)

        self._check_nets(nfet, pfet, dummies["nfet_dummies"], dummies["pfet_dummies"])

        self.input_net = _nets(dummies["nfet_dummies"][0])["d"] if all(given) else _nets(nfet)["d"]
        self.output_net = ({_nets(nfet)["d"], _nets(nfet)["s"]} - {self.input_net}).pop()
        self.device_ratio = round(self._total_width(pfet) / self._total_width(nfet), 6)
        self.dummy_ratio = 0.5 if all(given) else None
        self.nmos = TransmissionGateHalf(self, "nmos", nfet, dummies["nfet_dummies"], mirrored)
        self.pmos = TransmissionGateHalf(self, "pmos", pfet, dummies["pfet_dummies"], not mirrored)

    def halves(self):
        return [self.nmos, self.pmos]

    def intent(self):
        return [half.intent() for half in self.halves()]

    def _check_member(self, parameter, member):
        if not isinstance(member, Member):
            raise LayoutError(f"{self.name}: {parameter} must be a schematic device, got {member!r}")
        if isinstance(member.units, bool) or not isinstance(member.units, int) or member.units < 1:
            raise LayoutError(f"{self.name}: {parameter} {member.name} has m = {member.units!r}; a unit count is a "
                              "whole number of at least 1")
        terminals = sorted(_nets(member))
        if terminals != ["b", "d", "g", "s"]:
            raise LayoutError(f"{self.name}: {parameter} {member.name} has terminals {', '.join(terminals)}; "
                              "a switch is a transistor with d, g, s and b")

    def _check_half(self, parameter, dummy, switch):
        """Half the switch: its unit at half its count, or, for an odd count, its count at half its W."""
        sizes = (f"{self.name}: {parameter} {dummy.name} has units of {dummy.width}/{dummy.length} um "
                 f"nf = {dummy.fingers}, and {switch.name} of {switch.width}/{switch.length} um nf = {switch.fingers}")
        if (dummy.length, dummy.fingers) != (switch.length, switch.fingers):
            raise LayoutError(f"{sizes}; a dummy takes the L and nf of its switch")
        if abs(dummy.width * 2 - switch.width) < 1e-9 and switch.units % 2:
            if dummy.units != switch.units:
                raise LayoutError(f"{self.name}: {parameter} {dummy.name} has m = {dummy.units} at half the W of "
                                  f"{switch.name}, which needs m = {switch.units}, the count of its switch")
            return
        if dummy.width != switch.width:
            raise LayoutError(f"{sizes}; a dummy takes the unit of its switch, or half its W where the switch has "
                              "an odd unit count")
        if switch.units % 2:
            raise LayoutError(f"{self.name}: {parameter} {dummy.name} has the unit of {switch.name}, whose m = "
                              f"{switch.units} has no half; dummies of an odd switch take half its W "
                              f"({switch.width / 2:g} um) at m = {switch.units}")
        if dummy.units * 2 != switch.units:
            raise LayoutError(f"{self.name}: {parameter} {dummy.name} has m = {dummy.units}, but a dummy of exactly "
                              f"half of {switch.name} (m = {switch.units}) has m = {switch.units // 2}")

    def _check_nets(self, nfet, pfet, nfet_dummies, pfet_dummies):
        name = self.name
        n, p = _nets(nfet), _nets(pfet)

        # the switches
        ends = {n["d"], n["s"]}
        if len(ends) != 2:
            raise LayoutError(f"{name}: nfet {nfet.name} has drain and source both on {n['d']}")
        if {p["d"], p["s"]} != ends:
            raise LayoutError(f"{name}: pfet {pfet.name} joins {p['d']} and {p['s']}, but nfet {nfet.name} joins "
                              f"{n['d']} and {n['s']}; both switches must join the same two nets")
        if n["g"] == p["g"]:
            raise LayoutError(f"{name}: pfet {pfet.name} and nfet {nfet.name} share gate {n['g']}; the switches "
                              "take complementary clocks")
        for parameter, member, nets in (("nfet", nfet, n), ("pfet", pfet, p)):
            if nets["g"] in ends:
                raise LayoutError(f"{name}: {parameter} {member.name} has its gate on {nets['g']}, which it switches")
            if nets["b"] in ends | {n["g"], p["g"]}:
                raise LayoutError(f"{name}: {parameter} {member.name} has its body on {nets['b']}, a signal net")
        if n["b"] == p["b"]:
            raise LayoutError(f"{name}: pfet {pfet.name} and nfet {nfet.name} share body {n['b']}; each takes "
                              "the rail of its own well")

        # the dummies: each shorted across one end of its switch and driven by the other clock
        if not nfet_dummies:
            return
        input_net = None
        for parameter, switch, pair, clock in (("nfet_dummies", nfet, nfet_dummies, p["g"]),
                                               ("pfet_dummies", pfet, pfet_dummies, n["g"])):
            for dummy in pair:
                nets = _nets(dummy)
                if nets["d"] != nets["s"] or nets["d"] not in ends:
                    raise LayoutError(f"{name}: {parameter} {dummy.name} has drain {nets['d']} and source "
                                      f"{nets['s']}; a dummy switch has both on {' or on '.join(sorted(ends))}")
                if nets["g"] != clock:
                    raise LayoutError(f"{name}: {parameter} {dummy.name} has its gate on {nets['g']}; a dummy of "
                                      f"{switch.name} takes the complementary clock {clock}")
                if nets["b"] != _nets(switch)["b"]:
                    raise LayoutError(f"{name}: {parameter} {dummy.name} has its body on {nets['b']}, and "
                                      f"{switch.name} on {_nets(switch)['b']}; one ring has one rail")
            first, second = (_nets(dummy)["d"] for dummy in pair)
            if first == second:
                raise LayoutError(f"{name}: {parameter} {pair[0].name} and {pair[1].name} both sit on {first}; "
                                  "the input and output dummies sit on opposite ends")
            if input_net is None:
                input_net = first
            elif first != input_net:
                raise LayoutError(f"{name}: {parameter} {pair[0].name} is given as the input dummy but sits on "
                                  f"{first}, while the input dummy of {nfet.name} sits on {input_net}")

    @staticmethod
    def _total_width(member):
        return member.width * member.fingers * member.units
