import importlib.util
import random
from pathlib import Path

import pytest

from citadel_flash import netlist
from citadel_flash.blocks import cells

STUDY = Path(__file__).parents[1] / "studies" / "size_sweep.py"
spec = importlib.util.spec_from_file_location("size_sweep", STUDY)
size_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(size_sweep)


@pytest.mark.parametrize("draw", [size_sweep.pair, size_sweep.mirror, size_sweep.resistors])
def test_every_drawn_netlist_is_read_and_accepted_by_its_recipe(draw, tmp_path):
    rng = random.Random(20261221)
    for index in range(20):
        recipe, text, _ = draw(rng, f"sweep{index}", 12, 12.0)
        path = tmp_path / f"sweep{index}.spice"
        path.write_text(text)
        primitives = cells.RECIPES[recipe](netlist.cell(path, f"sweep{index}"))
        assert primitives


def test_mirror_draws_never_more_than_two_odd_groups():
    rng = random.Random(7)
    for index in range(50):
        _, text, about = size_sweep.mirror(rng, f"sweep{index}", 9, 7.0)
        counts = [int(count) for count in about.split()[-1].split(":")]
        assert sum(count % 2 for count in counts) <= 2
