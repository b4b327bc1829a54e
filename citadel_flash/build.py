"""Builds cell layouts from their schematic netlists: python3 -m citadel_flash.build CELL ..."""

import argparse
import json
import os
import shutil
import sys
from pathlib import Path

from . import netlist
from .blocks import cells, floorplan
from .magic import LayoutError, ToolError, run_magic


def build_cell(name, netlist_dir, out_dir, work_dir, recipe=None):
    """Draw one cell; the old GDS and intent stay in place until the new ones are complete.

    recipe names the cell whose recipe draws it, where that is not the cell's own name.
    """
    recipe = recipe or name
    if recipe not in cells.RECIPES:
        raise LayoutError(f"no layout recipe for cell {recipe!r} (known: {', '.join(sorted(cells.RECIPES))})")
    subcircuit = netlist.cell(Path(netlist_dir) / f"{name}.spice", name)
    plan = cells.RECIPES[recipe](subcircuit)
    cell = floorplan.compose(name, plan, subcircuit.ports, Path(work_dir) / "probe")

    run_dir = Path(work_dir) / name
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    staged_gds = run_dir / f"{name}.gds"
    run_magic(cell.script.text(staged_gds.resolve()), run_dir)
    if not staged_gds.is_file() or staged_gds.stat().st_size == 0:
        raise ToolError(f"Magic wrote no GDS for {name}; see {run_dir / 'magic.out'}")

    intent = dict(cell.intent)
    intent.update({"ports": [{"name": port, "layer": layer, "box_um": [rect.x1 * 0.005, rect.y1 * 0.005,
                                                                        rect.x2 * 0.005, rect.y2 * 0.005]}
                             for port, layer, rect in cell.ports],
                   "size_um": list(cell.size_um)})
    staged_intent = run_dir / f"{name}.intent.json"
    staged_intent.write_text(json.dumps(intent, indent=1) + "\n")

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    os.replace(staged_gds, out_dir / f"{name}.gds")
    os.replace(staged_intent, out_dir / f"{name}.intent.json")
    return out_dir / f"{name}.gds"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m citadel_flash.build")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--netlists", default="build/netlist")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--work", default="build/work/layout")
    args = parser.parse_args(argv)
    failed = 0
    for name in args.cells:
        try:
            path = build_cell(name, args.netlists, args.out, args.work)
            print(f"built {path}")
        except (LayoutError, ToolError, netlist.NetlistError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
