import json
import re
from pathlib import Path

import pytest

from citadel_flash.magic import PROBE_VERSION, Device, ToolError, micrometres, probe, read_mag, shape_from_mag

FIXTURES = Path(__file__).parent / "fixtures" / "magic_probe"
CASES = Path(__file__).parent / "cases" / "mag"
NFET = Device("nfet_01v8_lvt", 0.26, 1.51)


def in_um(rect):
    return tuple(round(micrometres(value), 4) for value in (rect.x1, rect.y1, rect.x2, rect.y2))


# scale of the placement

def test_probe_offset_is_the_same_at_both_scales():
    solo_text = (FIXTURES / "solo" / "probe.mag").read_text()
    paired_text = (FIXTURES / "paired" / "probe.mag").read_text()
    assert "magscale" not in solo_text
    assert "magscale 1 2" in paired_text
    _, solo = read_mag(solo_text)
    _, paired = read_mag(paired_text)
    assert solo["probe0"][1] == paired["probe0"][1] == (84, 208)
    assert [micrometres(value) for value in solo["probe0"][1]] == pytest.approx([0.42, 1.04])
    assert solo["probe0"][2] == (1, 0, 0, 1)


# scale of the device

def test_same_device_at_both_scales_has_the_same_shape():
    half = shape_from_mag(NFET, (CASES / "even_half.mag").read_text(), (84, 208))
    whole = shape_from_mag(NFET, (CASES / "even_lambda.mag").read_text(), (84, 208))
    assert half == whole
    assert in_um(whole.diffusion) == (-0.42, -0.6, 0.42, 0.91)
    assert in_um(whole.terminals["gate"]) == (-0.15, -0.99, 0.15, -0.76)


def test_magic_device_read_again_at_a_quarter_scale():
    text = next((FIXTURES / "solo").glob("sky130_fd_pr__*.mag")).read_text()
    doubled = re.sub(r"^rect (.+)$", lambda match: "rect " + " ".join(str(2 * int(word)) for word in
                                                                       match.group(1).split()),
                     text.replace("magscale 1 2", "magscale 1 4"), flags=re.MULTILINE)
    assert shape_from_mag(NFET, doubled, (84, 208)) == shape_from_mag(NFET, text, (84, 208))


def test_magic_device_geometry_against_its_drawn_size():
    shape = shape_from_mag(NFET, next((FIXTURES / "solo").glob("sky130_fd_pr__*.mag")).read_text(), (84, 208))
    # the generator centres the device: diffusion 2 x 0.42 um across, and W = 1.51 um of it tall
    assert in_um(shape.diffusion) == (-0.42, -0.6, 0.42, 0.91)
    assert micrometres(shape.diffusion.height) == pytest.approx(1.51)
    assert shape.terminals["left"].cx < 0 < shape.terminals["right"].cx
    assert shape.terminals["gate"].cy < shape.diffusion.y1


# inputs that must fail

@pytest.mark.parametrize("case, message", [
    ("garbled_scale.mag", r"magscale line 'magscale 1 two' is not two positive whole numbers"),
    ("short_scale.mag", r"magscale line 'magscale 1' is not two positive whole numbers"),
    ("zero_scale.mag", r"magscale line 'magscale 0 2' is not two positive whole numbers"),
    ("off_grid.mag", r"coordinate 11 at scale 1/2 falls off the 5 nm grid"),
    ("garbled_rect.mag", r"garbled_rect.mag:5: cannot read 'rect 0 0 10'"),
    ("no_transform.mag", r"instances probe0 have no transform"),
    ("not_magic.mag", r"not_magic.mag does not begin with the word magic"),
])
def test_bad_mag_file_is_refused(case, message):
    with pytest.raises(ToolError, match=message):
        read_mag((CASES / case).read_text(), CASES / case)


def test_two_scale_lines_are_refused():
    text = (CASES / "even_half.mag").read_text().replace("magscale 1 2", "magscale 1 2\nmagscale 1 1")
    with pytest.raises(ToolError, match=r"2 magscale lines"):
        read_mag(text)


# cache

def test_shape_cached_by_an_older_probe_is_drawn_again(tmp_path):
    stale = {"offset": [42, 104], "outline": [-84, -208, 84, 208], "diffusion": [-84, -120, 84, 182],
             "terminals": {"left": [-78, -120, -32, 182], "right": [32, -120, 78, 182],
                           "gate": [-29, -198, 29, -152]}}
    (tmp_path / f"{NFET.key()}.json").write_text(json.dumps(stale))
    shapes = probe([NFET], tmp_path)
    assert shapes[NFET].offset == (84, 208)
    assert json.loads((tmp_path / f"{NFET.key()}.json").read_text())["version"] == PROBE_VERSION
