"""Unit current cell."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from albtile import kit

SCRIPT = ROOT / "albtile" / "primitives" / "current_cell.py"
PLANS = ROOT / "tests" / "cases" / "plans"
PINS = ("tail", "dump", "gate", "select", "select_bar", "source", "bulk")
STRAP_PITCH = 500
BAND_MARGIN = 250
METAL1_SPACE = 180
LATCH_UP = 20000

# Gates as (length, finger width) in nm: two switches and the source
SIZES = {
    "placeholder": (None, sorted([(1000, 2000)] * 2 + [(130, 1000)] * 2)),
    "plan": (PLANS / "dac_4x4.json", sorted([(1000, 2000)] * 2 + [(130, 1000)] * 2)),
    "second": (PLANS / "dac_4x4_second_size.json", sorted([(1200, 2000)] * 4 + [(130, 1000)] * 4)),
}


def draw(out, sizes=None):
    klayout = shutil.which(os.environ.get("KLAYOUT", "klayout"))
    pdk_root = os.environ.get("PDK_ROOT", "")
    assert klayout, "klayout is not on the PATH"
    assert Path(pdk_root, "ihp-sg13g2", "libs.tech", "klayout").is_dir(), f"PDK_ROOT={pdk_root!r} holds no ihp-sg13g2 kit"
    # Give each run its own temporary folder, where the kit's PCells write files of fixed names
    environment = dict(os.environ, KLAYOUT_PATH=f"{pdk_root}/ihp-sg13g2/libs.tech/klayout", TMPDIR=str(Path(out).parent))
    command = [klayout, "-zz", "-r", str(SCRIPT), "-rd", f"out={out}"]
    if sizes:
        command += ["-rd", f"sizes={sizes}"]
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    return result


def parse(stdout):
    pitch = re.search(r"pitch ([\d.]+) x ([\d.]+) um = ([\d.]+) um2", stdout)
    assert pitch, "no pitch line"
    pins = {name: (round(float(x) * 1000), round(float(y) * 1000))
            for name, x, y in re.findall(r"pin (\w+) at ([\d.-]+) ([\d.-]+)", stdout)}
    return round(float(pitch[1]) * 1000), round(float(pitch[2]) * 1000), float(pitch[3]), pins


def region(layout, cell, number):
    index = layout.find_layer(*number)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


@pytest.fixture(scope="module", params=list(SIZES))
def tile(request, tmp_path_factory):
    sizes, gates = SIZES[request.param]
    out = tmp_path_factory.mktemp(request.param) / "current_cell.gds"
    result = draw(out, sizes)
    assert result.returncode == 0
    width, height, area, pins = parse(result.stdout)
    layout = db.Layout()
    layout.read(str(out))
    return request.param, gates, layout, layout.cell("current_cell"), width, height, area, pins


def test_three_devices_of_the_sizes(tile):
    name, gates, layout, cell, *_ = tile
    activ = region(layout, cell, kit.ACTIV) - region(layout, cell, kit.PSD)
    channels = region(layout, cell, kit.GATPOLY) & activ
    drawn = sorted((b.width(), b.height()) for b in (p.bbox() for p in channels.each()))
    print(f"{name}: gates {drawn}")
    assert drawn == gates


def test_every_pin_lands_a_via_on_metal1(tile):
    name, _, layout, cell, width, height, _, pins = tile
    metal1 = region(layout, cell, kit.METAL1)
    assert sorted(pins) == sorted(PINS)
    for pin, (x, y) in pins.items():
        landing = db.Region(db.Box(x - 105, y - 105, x + 105, y + 105))
        print(f"{name}: {pin} at {x} {y}")
        assert (landing - metal1).is_empty(), f"{pin} has no Via1 landing"
        assert BAND_MARGIN <= y <= height - BAND_MARGIN, f"{pin} leaves its strap outside the band"


def test_pins_keep_the_strap_pitch_across_joints(tile):
    name, _, _, _, width, _, _, pins = tile
    xs = sorted(x for x, _ in pins.values())
    gaps = [b - a for a, b in zip(xs, xs[1:])] + [xs[0] + width - xs[-1]]
    print(f"{name}: pin gaps {gaps} nm at a pitch of {width} nm")
    assert min(gaps) >= STRAP_PITCH


def test_pins_are_apart_on_metal1(tile):
    name, _, layout, cell, _, _, _, pins = tile
    metal1 = region(layout, cell, kit.METAL1)
    owners = {}
    for pin, (x, y) in pins.items():
        for k, polygon in enumerate(metal1.each()):
            if polygon.inside(db.Point(x, y)):
                owners[pin] = k
    print(f"{name}: Metal1 pieces {owners}")
    assert len(set(owners.values())) == len(PINS)


def test_tie_holds_every_gate_within_latch_up_distance(tile):
    name, _, layout, cell, _, _, _, pins = tile
    psd = region(layout, cell, kit.PSD)
    tie = region(layout, cell, kit.ACTIV) & psd
    contacts = region(layout, cell, kit.CONT) & tie
    assert not tie.is_empty() and not contacts.is_empty()
    assert tie.bbox().contains(db.Point(*pins["bulk"]))
    gates = region(layout, cell, kit.GATPOLY) & (region(layout, cell, kit.ACTIV) - psd)
    tie_x, tie_y = pins["bulk"]
    corners = [(x, y) for b in (p.bbox() for p in gates.each()) for x in (b.left, b.right) for y in (b.bottom, b.top)]
    reach = max(((x - tie_x) ** 2 + (y - tie_y) ** 2) ** 0.5 for x, y in corners)
    print(f"{name}: farthest gate corner {reach:.0f} nm from the tie")
    assert reach < LATCH_UP


def test_abutted_tiles_stay_apart(tile):
    name, _, layout, cell, width, height, _, _ = tile
    for number in (kit.ACTIV, kit.GATPOLY, kit.METAL1, kit.PSD, kit.CONT):
        one = region(layout, cell, number)
        block = db.Region()
        for i in range(2):
            for j in range(2):
                block.insert(one.moved(i * width, j * height))
        print(f"{name}: layer {number}: {one.count()} pieces a tile, {block.merged().count()} in two by two")
        assert block.merged().count() == 4 * one.count()


def test_switch_pair_sits_over_the_middle_of_the_source(tile):
    name, _, layout, cell, _, _, _, pins = tile
    nplus = region(layout, cell, kit.ACTIV) - region(layout, cell, kit.PSD)
    source, *switches = sorted((p.bbox() for p in nplus.each()), key=lambda b: b.bottom)
    assert len(switches) == 2
    middle = (min(b.left for b in switches) + max(b.right for b in switches)) / 2
    offset = middle - source.center().x
    print(f"{name}: switch pair middle {middle:.0f} nm, source middle {source.center().x} nm")
    if abs(offset) <= 5:
        return

    # Off the middle only where the gate pad already keeps just the Metal1 space to the first drain
    metal1 = region(layout, cell, kit.METAL1)
    x, y = pins["gate"]
    pad = metal1.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
    level = pad.bbox()
    rest = (metal1 - pad) & db.Region(db.Box(cell.bbox().left, level.bottom, cell.bbox().right, level.top))
    assert offset < 0
    assert not pad.separation_check(rest, METAL1_SPACE + 1).is_empty(), f"{name}: the gate pad could move right"


def test_placeholder_tile_is_small(tile):
    name, _, _, _, width, height, area, _ = tile
    print(f"{name}: {width} x {height} nm = {area} um2")
    if name == "placeholder":
        assert area <= 17.0
    assert width * height / 1e6 == pytest.approx(area, abs=0.01)


@pytest.mark.parametrize("sizes,message", [
    (PLANS / "bad_narrow_finger.json", r"switch: a finger of 0.25 um is under the 0.3 um"),
    (PLANS / "bad_not_json.json", r"cannot read sizes"),
    (PLANS / "missing.json", r"cannot read sizes"),
])
def test_refuses_sizes_it_cannot_draw(sizes, message, tmp_path):
    result = draw(tmp_path / "current_cell.gds", sizes)
    assert result.returncode != 0
    assert re.search(message, result.stderr)
    assert not (tmp_path / "current_cell.gds").exists()
