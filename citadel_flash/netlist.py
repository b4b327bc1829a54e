"""Reads the device sizes and nets of a cell from the SPICE netlist that xschem writes."""

import re
from dataclasses import dataclass, field, replace
from pathlib import Path

from .magic import MOS_MODELS, RES_MODELS
from .primitives import Member

PREFIX = "sky130_fd_pr__"
TERMINALS = {model: ("d", "g", "s", "b") for model in MOS_MODELS}
TERMINALS.update({model: ("p", "n", "b") for model in RES_MODELS})
RESISTOR_WIDTH = RES_MODELS


class NetlistError(ValueError):
    """A netlist that cannot be read, named with its file and line."""


@dataclass
class Subcircuit:
    name: str
    ports: list
    members: dict = field(default_factory=dict)
    instances: dict = field(default_factory=dict)


def _number(text, where):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise NetlistError(f"{where}: {text!r} is not a number")
    value = float(match.group(1))
    suffix = match.group(2).lower()
    scale = {"": 1, "u": 1, "um": 1, "n": 1e-3, "nm": 1e-3}
    if suffix not in scale:
        raise NetlistError(f"{where}: unit {suffix!r} of {text!r} is not read here (sizes are in um)")
    return value * scale[suffix]


def _lines(text, path):
    """Joined logical lines with their first physical line number."""
    logical = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not logical:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + line[1:].strip())
            continue
        logical.append((number, line))
    return logical


def read(path):
    """Every subcircuit of a netlist file, by name."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} does not exist; run the xschem netlist step first")
    text = path.read_text()
    subcircuits = {}
    current = None
    for number, line in _lines(text, path):
        where = f"{path}:{number}"
        words = re.findall(r"[^\s=]+=(?:'[^']*'|\"[^\"]*\"|\{[^}]*\}|\S+)|\S+", line)
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt {words[1] if len(words) > 1 else ''} inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word])
            continue
        if head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            subcircuits[current.name] = current
            current = None
            continue
        if head.startswith("."):
            continue
        if current is None:
            continue
        if head.startswith("x"):
            _instance(current, words, where)
        elif head[0] in "rcvilmdbeqfgh":
            raise NetlistError(f"{where}: {words[0]} is a bare SPICE element; cells use kit devices only")
        else:
            raise NetlistError(f"{where}: cannot read {line[:60]!r}")
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    if not subcircuits:
        raise NetlistError(f"{path}: no .subckt found")
    return subcircuits


def _instance(subcircuit, words, where):
    positional = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
    if not positional:
        raise NetlistError(f"{where}: instance {words[0]} has no model")
    model = positional[-1]
    nets = positional[:-1]
    name = words[0][1:]
    if not model.startswith(PREFIX):
        subcircuit.instances[name] = (model, nets)
        return
    short = model[len(PREFIX):]
    if short not in TERMINALS:
        raise NetlistError(f"{where}: model {model} is not one of the devices this library draws")
    if len(nets) != len(TERMINALS[short]):
        raise NetlistError(f"{where}: {name} has {len(nets)} terminals, {short} takes {len(TERMINALS[short])}")
    for key in ("l",) + (("w",) if short.endswith("lvt") else ()):
        if key not in params:
            raise NetlistError(f"{where}: {name} has no {key.upper()}")
    length = _number(params["l"], where)
    width = _number(params["w"], where) if "w" in params else RESISTOR_WIDTH[short]
    count_text = params.get("m", params.get("mult", "1"))
    count = _number(count_text, where)
    if count != int(count) or count < 1:
        raise NetlistError(f"{where}: {name} has m = {count_text}; a unit count must be a whole number")
    fingers_text = params.get("nf", "1")
    fingers = _number(fingers_text, where)
    if fingers != int(fingers) or fingers < 1:
        raise NetlistError(f"{where}: {name} has nf = {fingers_text}; a finger count must be a whole number")
    fingers = int(fingers)
    if fingers > 1 and not short.endswith("lvt"):
        raise NetlistError(f"{where}: {name} is a resistor with nf = {fingers}; only transistors take fingers")
    # xschem gives the total width of all fingers; a layout unit takes the width of one
    subcircuit.members[name] = Member(name=name, model=short, width=round(width / fingers, 6), length=length,
                                      units=int(count), nets=tuple(zip(TERMINALS[short], nets)),
                                      fingers=fingers)


def cell(path, name):
    """A cell with the devices of every subcell that the same file defines, flattened into it."""
    subcircuits = read(path)
    if name not in subcircuits:
        raise NetlistError(f"{path}: no .subckt {name} (found {', '.join(sorted(subcircuits))})")
    return flatten(subcircuits, name)


def flatten(subcircuits, name, parents=()):
    """The named subcircuit with each instance of another subcircuit of the file expanded.

    A device of instance XA3 becomes A3_MA1, and a net inside it A3_SA1. Instances of cells that
    the file does not define stay instances, so that the layout generator can refuse them by name.
    """
    if name in parents:
        raise NetlistError(f"subcircuit {name} instantiates itself through {' > '.join(parents)}")
    top = subcircuits[name]
    flat = Subcircuit(top.name, list(top.ports), dict(top.members), {})
    for instance, (model, nets) in top.instances.items():
        if model not in subcircuits:
            flat.instances[instance] = (model, nets)
            continue
        child = flatten(subcircuits, model, parents + (name,))
        if len(nets) != len(child.ports):
            raise NetlistError(f"instance {instance} of {model} in {name} has {len(nets)} connections, "
                               f"{model} has {len(child.ports)} ports")
        outside = dict(zip(child.ports, nets))

        def mapped(net, outside=outside, instance=instance):
            return outside.get(net, f"{instance}_{net}")

        for member in child.members.values():
            renamed = f"{instance}_{member.name}"
            if renamed in flat.members:
                raise NetlistError(f"device {renamed} of {name} is defined twice after flattening")
            flat.members[renamed] = replace(member, name=renamed,
                                            nets=tuple((terminal, mapped(net)) for terminal, net in member.nets))
        for grandchild, (grand_model, grand_nets) in child.instances.items():
            flat.instances[f"{instance}_{grandchild}"] = (grand_model, [mapped(net) for net in grand_nets])
    return flat
