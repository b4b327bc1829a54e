"""Random legal sizes through the primitives, for DRC and LVS: python3 studies/size_sweep.py SEED COUNT FOLDER

Writes a netlist and a layout for each drawn cell and signoff/sweep.toml into FOLDER. Then, from
FOLDER, `signoff run signoff/sweep.toml --only drc,lvs` judges them. Outside CI.
"""

import argparse
import json
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from citadel_flash import build  # noqa: E402
from citadel_flash.magic import LayoutError  # noqa: E402

RESISTOR_WIDTHS = {"res_high_po_0p35": 0.35, "res_high_po_0p69": 0.69, "res_high_po_1p41": 1.41}


def on_grid(rng, low, high):
    return rng.randint(round(low * 100), round(high * 100)) / 100


def transistor(rng, max_width):
    model = rng.choice(["nfet_01v8_lvt", "pfet_01v8_lvt"])
    rail = "VSS" if model.startswith("n") else "VDD"
    width = on_grid(rng, 0.42, max_width)
    length = on_grid(rng, 0.15 if rail == "VSS" else 0.35, 1.0)
    return model, rail, width, length


def pair(rng, name, max_units, max_width):
    model, rail, width, length = transistor(rng, max_width)
    units = rng.choice(range(2, max_units + 1, 2))
    size = f"L={length} W={width} nf=1 mult={units} m={units}"
    text = (f".subckt {name} INP INN OUTP OUTN TAIL {rail}\n"
            f"XMA OUTN INP TAIL {rail} sky130_fd_pr__{model} {size}\n"
            f"XMB OUTP INN TAIL {rail} sky130_fd_pr__{model} {size}\n.ends\n")
    return "prim_diffpair", text, f"DiffPair {model} {width}/{length} {units}+{units}"


def mirror(rng, name, max_units, max_width):
    model, rail, width, length = transistor(rng, max_width)
    while True:
        counts = [rng.randint(1, max_units) for _ in range(3)]
        if sum(count % 2 for count in counts) <= 2:
            break
    lines = [f".subckt {name} IREF IOUT1 IOUT2 {rail}"]
    for device, drain, count in zip(("MREF", "MOUT1", "MOUT2"), ("IREF", "IOUT1", "IOUT2"), counts):
        lines.append(f"X{device} {drain} IREF {rail} {rail} sky130_fd_pr__{model} L={length} W={width} nf=1 "
                     f"mult={count} m={count}")
    text = "\n".join(lines) + "\n.ends\n"
    return "prim_mirror", text, f"CurrentMirror {model} {width}/{length} {':'.join(map(str, counts))}"


def resistors(rng, name, *_):
    model = rng.choice(sorted(RESISTOR_WIDTHS))
    length = on_grid(rng, 0.5, 8.0)
    size = f"L={length} W={RESISTOR_WIDTHS[model]} mult=1 m=1"
    text = (f".subckt {name} A B VSS\n"
            f"XR1 A M1 VSS sky130_fd_pr__{model} {size}\n"
            f"XR2 M1 M2 VSS sky130_fd_pr__{model} {size}\n"
            f"XR3 M2 B VSS sky130_fd_pr__{model} {size}\n.ends\n")
    return "prim_resarray", text, f"ResistorArray {model} L={length}"


def transmission_gate(rng, name, max_units, max_width):
    dummies = rng.random() < 0.5
    lines = [f".subckt {name} IN OUT CLK CLKB VDD VSS"]
    about = []
    for letter, model, rail, clock, other, shortest, ends in (
            ("N", "nfet_01v8_lvt", "VSS", "CLK", "CLKB", 0.15, ("OUT", "IN")),
            ("P", "pfet_01v8_lvt", "VDD", "CLKB", "CLK", 0.35, ("IN", "OUT"))):
        units = rng.randint(1, max_units)
        odd = dummies and units % 2
        # the dummies of an odd switch take half its width, which must stay on the grid
        width = 2 * on_grid(rng, 0.42, max_width / 2) if odd else on_grid(rng, 0.42, max_width)
        length = on_grid(rng, shortest, 1.0)
        lines.append(f"XM{letter} {ends[0]} {clock} {ends[1]} {rail} sky130_fd_pr__{model} L={length} W={width} nf=1 "
                     f"mult={units} m={units}")
        if dummies:
            dummy_width, dummy_units = (round(width / 2, 3), units) if odd else (width, units // 2)
            for side, net in (("I", "IN"), ("O", "OUT")):
                lines.append(f"XM{letter}D{side} {net} {other} {net} {rail} sky130_fd_pr__{model} L={length} "
                             f"W={dummy_width} nf=1 mult={dummy_units} m={dummy_units}")
        about.append(f"{model} {width}/{length} x{units}")
    text = "\n".join(lines) + "\n.ends\n"
    return "prim_tgate", text, f"TransmissionGate {', '.join(about)}, {'with' if dummies else 'no'} dummies"


KINDS = {"pair": pair, "mirror": mirror, "resistors": resistors, "tgate": transmission_gate}
# transmission gates came later, so the default leaves them out and the earlier seeds draw the same cells
DEFAULT_KINDS = ["pair", "mirror", "resistors"]


def draws(seed, count, kinds=DEFAULT_KINDS, max_units=8, max_width=7.0):
    """The cells of one run, in order: name, recipe, netlist text and a line about the sizes."""
    rng = random.Random(seed)
    for index in range(count):
        name = f"sweep{index}"
        draw = rng.choice([KINDS[kind] for kind in kinds])
        yield (name, *draw(rng, name, max_units, max_width))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/size_sweep.py")
    parser.add_argument("seed", type=int)
    parser.add_argument("count", type=int)
    parser.add_argument("folder", type=Path)
    parser.add_argument("--max-units", type=int, default=8)
    parser.add_argument("--max-width", type=float, default=7.0)
    parser.add_argument("--kinds", nargs="+", choices=sorted(KINDS), default=DEFAULT_KINDS)
    args = parser.parse_args(argv)

    netlists = args.folder / "build" / "netlist"
    layouts = args.folder / "build" / "gds"
    work = args.folder / "build" / "work"
    for folder in (netlists, layouts, args.folder / "signoff"):
        folder.mkdir(parents=True, exist_ok=True)

    drawn, cases = [], []
    for name, recipe, text, about in draws(args.seed, args.count, args.kinds, args.max_units, args.max_width):
        (netlists / f"{name}.spice").write_text(text)
        try:
            build.build_cell(name, netlists, layouts, work, recipe=recipe)
        except LayoutError as error:
            cases.append({"cell": name, "about": about, "refused": str(error)})
            continue
        cases.append({"cell": name, "about": about})
        drawn.append(name)

    (args.folder / "cases.json").write_text(json.dumps(cases, indent=1) + "\n")
    listed = ", ".join(f'"{name}"' for name in drawn)
    (args.folder / "signoff" / "sweep.toml").write_text(
        'kind = "analog"\nkit = "sky130"\n\n[library]\n'
        f'cells = [{listed}]\nlayout = "build/gds/{{cell}}.gds"\nschematic = "build/netlist/{{cell}}.spice"\n')
    for case in cases:
        print(case["cell"], case["about"], "refused: " + case["refused"] if "refused" in case else "")
    return 0


if __name__ == "__main__":
    sys.exit(main())
