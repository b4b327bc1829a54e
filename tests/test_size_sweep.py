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


@pytest.mark.parametrize("draw", [size_sweep.pair, size_sweep.mirror, size_sweep.resistors,
                                  size_sweep.transmission_gate])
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


def sizes(line):
    return dict(item.split("=") for item in line.split() if item.split("=")[0] in ("W", "m"))


def test_gate_dummies_are_half_of_their_switch():
    rng = random.Random(11)
    counts = set()
    for index in range(60):
        _, text, _ = size_sweep.transmission_gate(rng, f"sweep{index}", 5, 7.0)
        devices = {line.split()[0]: sizes(line) for line in text.splitlines() if line.startswith("X")}
        for letter in "NP":
            switch, dummies = devices[f"XM{letter}"], [devices.get(f"XM{letter}D{side}") for side in "IO"]
            if dummies[0] is None:
                continue
            counts.add(int(switch["m"]) % 2)
            for dummy in dummies:
                assert float(dummy["W"]) * int(dummy["m"]) == pytest.approx(float(switch["W"]) * int(switch["m"]) / 2)
    assert counts == {0, 1}


def test_default_kinds_draw_the_cells_of_the_earlier_runs():
    rng = random.Random(20261221)
    earlier = [rng.choice([size_sweep.pair, size_sweep.mirror, size_sweep.resistors])(rng, f"sweep{index}", 8, 7.0)[2]
               for index in range(30)]
    assert [about for *_, about in size_sweep.draws(20261221, 30)] == earlier
