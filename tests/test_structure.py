"""Guard-ring and dummy check."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from albtile import kit
from albtile.primitives import guard_ring

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "gds"
PCELL_SCRIPT = ROOT / "tests" / "cases" / "structure_npn13g2.py"
KLAYOUT = shutil.which(os.environ.get("KLAYOUT", "klayout"))
PDK_ROOT = os.environ.get("PDK_ROOT", "")

CELL = "hbt_pair"
RING_FAILURE = f"structure: {CELL}: no closed guard ring around the HBTs"
PASS = f"structure: {CELL}: pass"
PITCH = 6700
SHARED_PITCH = 5800
RING_MARGIN = 400
RING_WIDTH = 400
DEVICE_RING = db.Box(-3150, -3130, 3150, 3580)
DEVICE_RING_WIDTH = 500
CONTACT = 160
STRAY = 3000
SLIT = 5
ROW_STEP = 8000


def frame(outer, width):
    return db.Region(outer) - db.Region(outer.enlarged(-width, -width))


def outline(*points):
    return db.Region(db.Polygon([db.Point(x, y) for x, y in points]))


# npn13G2 with Nx = 1 as the kit's PCell draws it, in nm about the emitter
NPN13G2 = {
    kit.TRANS: db.Region(db.Box(-2450, -2430, 2450, 2880)),
    kit.EMWIND: db.Region(db.Box(-35, -450, 35, 450)),
    kit.ACTIV_MASK: outline((-235, -830), (-445, -620), (-925, -620), (-925, 980), (925, 980), (925, -620),
                            (445, -620), (235, -830)),
    kit.NSD_BLOCK: outline((-975, -2430), (-975, -900), (-555, -480), (-555, 690), (-305, 940), (305, 940),
                           (555, 690), (555, -480), (975, -900), (975, -2430)),
    kit.ACTIV: db.Region(db.Box(-925, 980, 925, 1280)) + frame(DEVICE_RING, DEVICE_RING_WIDTH),
    kit.PSD: frame(db.Box(-3350, -3330, 3350, 3780), 900),
    kit.CONT: db.Region([db.Box(-825, 1050, 825, 1210), db.Box(-760, -1220, 760, -1060)]),
    kit.METAL1: db.Region([db.Box(-350, -785, 350, 770), db.Box(-925, 1010, 925, 1250),
                           db.Box(-975, -1260, 975, -1020)]),
    kit.VIA1: db.Region([db.Box(x, y, x + 190, y + 190) for x in (-300, 110) for y in (-720, -310, 100, 510)]),
    kit.METAL2: db.Region(db.Box(-925, -785, 925, 770)),
}


def insert(layout, cell, layer, shape):
    cell.shapes(layout.layer(*layer)).insert(shape)


def cut(layout, cell, layer, box):
    shapes = cell.shapes(layout.layer(*layer))
    kept = db.Region(shapes) - db.Region(box)
    shapes.clear()
    shapes.insert(kept)


def tie(layout, cell, x, inner, width, how):
    # Join collector and base beside the emitter column, the Metal2 emitter through one via, and run to the ring
    reach = {
        "tied": (inner.bottom - width // 2, 1250),
        "untied_base": (-800, inner.top + width // 2),
        "floating": (-1260, 1250),
    }
    bottom, top = reach[how]
    insert(layout, cell, kit.METAL1, db.Box(x + 600, bottom, x + 900, top))
    insert(layout, cell, kit.VIA1, db.Box(x + 655, -95, x + 845, 95))


def contact_ring(layout, cell, outer, width):
    # Cover each band with Metal1 and a row of contacts
    half = CONTACT // 2
    for band in guard_ring.sides(outer, width).values():
        insert(layout, cell, kit.METAL1, band)
        centre = band.center()
        if band.width() > band.height():
            lows = range(band.left + half, band.right - 2 * CONTACT, 2 * CONTACT)
            spots = [db.Point(low + half, centre.y) for low in lows]
        else:
            lows = range(band.bottom + half, band.top - 2 * CONTACT, 2 * CONTACT)
            spots = [db.Point(centre.x, low + half) for low in lows]
        for spot in spots:
            insert(layout, cell, kit.CONT, db.Box(spot.x - half, spot.y - half, spot.x + half, spot.y + half))


def draw_pair(layout, name=CELL, device=None, dummies=("left", "right"), untied_base=(), floating=(), ring=True,
              stray=None, count=6, shared=False):
    """Draw D A B B A D and return the cell with the ring's inner and outer box.

    The guard ring stands apart from the HBTs, or when shared it is the HBTs' own substrate rings abutted
    and contacted. A stray last HBT is moved off by that many nm and left outside the ring.
    """
    hbt = layout.cell("npn13G2") or layout.create_cell("npn13G2")
    if hbt.bbox().empty():
        if device is None:
            for layer, region in NPN13G2.items():
                hbt.shapes(layout.layer(*layer)).insert(region)
        else:
            hbt.copy_tree(device)
    cell = layout.create_cell(name)

    # Place the row
    pitch = SHARED_PITCH if shared else PITCH
    xs = [k * pitch for k in range(count)]
    if stray is not None:
        xs[-1] += stray
    for x in xs:
        cell.insert(db.CellInstArray(hbt.cell_index(), db.Trans(x, 0)))

    # Ring the row
    held = xs if stray is None else xs[:-1]
    outer = db.Box()
    if shared:
        width = DEVICE_RING_WIDTH
        for x in held:
            outer += DEVICE_RING.moved(x, 0)
        if ring:
            contact_ring(layout, cell, outer, width)
    else:
        width = RING_WIDTH
        for x in held:
            outer += hbt.bbox().moved(x, 0)
        outer = outer.enlarged(RING_MARGIN + width, RING_MARGIN + width)
        if ring:
            guard_ring.draw(layout, cell, outer.enlarged(-width, -width), width=width)
    inner = outer.enlarged(-width, -width)

    # Tie the dummies
    ends = {"left": xs[0], "right": xs[-1]}
    for end in dummies:
        how = "untied_base" if end in untied_base else "floating" if end in floating else "tied"
        tie(layout, cell, ends[end], inner, width, how)
    return cell, inner, outer


def draw_rows(layout, counts=(6, 6), dummies=(("left", "right"), ("left", "right")), ringed=(0, 1)):
    """Draw two rows of NPN13G2, the lower one mirrored, inside one guard ring, and return the cell.

    Each row ties its dummies to its own side of the ring, and the ring encloses only the rows in ringed."""
    hbt = layout.create_cell("npn13G2")
    for layer, region in NPN13G2.items():
        hbt.shapes(layout.layer(*layer)).insert(region)
    cell = layout.create_cell(CELL)
    frames = [db.Trans(), db.Trans(0, True, 0, -ROW_STEP)]

    # Place the rows and ring the chosen ones
    outer = db.Box()
    for number, (frame, count) in enumerate(zip(frames, counts)):
        for k in range(count):
            cell.insert(db.CellInstArray(hbt.cell_index(), frame * db.Trans(k * PITCH, 0)))
            if number in ringed:
                outer += hbt.bbox().transformed(frame * db.Trans(k * PITCH, 0))
    outer = outer.enlarged(RING_MARGIN + RING_WIDTH, RING_MARGIN + RING_WIDTH)
    guard_ring.draw(layout, cell, outer.enlarged(-RING_WIDTH, -RING_WIDTH), width=RING_WIDTH)

    # Tie each row's dummies outwards to the band beyond its collectors
    bands = (outer.top - RING_WIDTH // 2, outer.bottom + RING_WIDTH // 2)
    for frame, count, ends, band in zip(frames, counts, dummies, bands):
        reach = frame.inverted().trans(db.Point(0, band)).y
        for end in ends:
            x = 0 if end == "left" else (count - 1) * PITCH
            insert(layout, cell, kit.METAL1, db.Box(x + 600, -1260, x + 900, reach).transformed(frame))
            insert(layout, cell, kit.VIA1, db.Box(x + 655, -95, x + 845, 95).transformed(frame))
    return cell


def write(layout, path):
    layout.write(str(path))
    print("wrote", path)
    return path


def synthetic(tmp_path, **options):
    layout = db.Layout()
    layout.dbu = 0.001
    cell, _, _ = draw_pair(layout, **options)
    return write(layout, tmp_path / f"{cell.name}.gds")


def check(path, *cells):
    command = [sys.executable, "-m", "albtile.checks.structure", str(path)]
    for name in cells or (CELL,):
        command += ["--cell", name]
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    return result


def assert_fails(result, message):
    assert result.returncode == 1
    assert message in result.stdout
    assert PASS not in result.stdout


@pytest.mark.parametrize("shared", [False, True], ids=["apart", "shared"])
def test_good_pair_passes(tmp_path, shared):
    result = check(synthetic(tmp_path, shared=shared))
    assert result.returncode == 0
    assert PASS in result.stdout
    assert "6 HBTs in a horizontal row" in result.stdout


@pytest.mark.parametrize("shared", [False, True], ids=["apart", "shared"])
@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_ring_gap_of_one_grid_fails(tmp_path, side, shared):
    # With shared walls the middle of the row falls on a wall between two HBTs, which bridges the top and
    # bottom slits; only the band's continuity catches those
    layout = db.Layout()
    layout.dbu = 0.001
    cell, inner, outer = draw_pair(layout, shared=shared)
    middle = inner.center()
    x, y = middle.x - middle.x % SLIT, middle.y - middle.y % SLIT
    slits = {
        "left": db.Box(outer.left, y, inner.left, y + SLIT),
        "right": db.Box(inner.right, y, outer.right, y + SLIT),
        "bottom": db.Box(x, outer.bottom, x + SLIT, inner.bottom),
        "top": db.Box(x, inner.top, x + SLIT, outer.top),
    }
    cell.flatten(True)
    cut(layout, cell, kit.ACTIV, slits[side])
    assert_fails(check(write(layout, tmp_path / "gap.gds")), RING_FAILURE)


@pytest.mark.parametrize("shared", [False, True], ids=["apart", "shared"])
def test_missing_ring_fails(tmp_path, shared):
    assert_fails(check(synthetic(tmp_path, ring=False, shared=shared)), RING_FAILURE)


@pytest.mark.parametrize("offset", [STRAY, 0])
def test_ring_missing_one_hbt_fails(tmp_path, offset):
    # At offset 0 the stray HBT's own Activ ring runs into the guard ring and merges with it
    assert_fails(check(synthetic(tmp_path, stray=offset)), RING_FAILURE)


@pytest.mark.parametrize("layer, side", [(kit.CONT, "top"), (kit.METAL1, "left")])
def test_ring_side_without_contacts_or_metal_fails(tmp_path, layer, side):
    layout = db.Layout()
    layout.dbu = 0.001
    cell, _, outer = draw_pair(layout)
    band = guard_ring.sides(outer, RING_WIDTH)[side]
    cut(layout, cell, layer, band)
    result = check(write(layout, tmp_path / "side.gds"))
    assert_fails(result, RING_FAILURE)
    assert f"along the {side} side" in result.stdout


@pytest.mark.parametrize("missing, kept", [("left", "right"), ("right", "left")])
def test_missing_dummy_fails(tmp_path, missing, kept):
    result = check(synthetic(tmp_path, dummies=(kept,)))
    assert_fails(result, f"structure: {CELL}: no dummy at the {missing} row end")
    assert f"no dummy at the {kept} row end" not in result.stdout
    assert "no closed guard ring" not in result.stdout


def test_dummy_with_untied_base_fails(tmp_path):
    result = check(synthetic(tmp_path, untied_base=("left",)))
    assert_fails(result, f"structure: {CELL}: no dummy at the left row end")
    assert "base apart from collector and emitter" in result.stdout
    assert "no dummy at the right row end" not in result.stdout


def test_dummy_off_the_ring_fails(tmp_path):
    result = check(synthetic(tmp_path, floating=("right",)))
    assert_fails(result, f"structure: {CELL}: no dummy at the right row end")
    assert "off the guard ring" in result.stdout
    assert "no dummy at the left row end" not in result.stdout


def test_vertical_row_names_the_bottom_end(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell, _, _ = draw_pair(layout, dummies=("right",))
    cell.transform(db.Trans(db.Trans.R90))
    result = check(write(layout, tmp_path / "vertical.gds"))
    assert "6 HBTs in a vertical row" in result.stdout
    assert_fails(result, f"structure: {CELL}: no dummy at the bottom row end")
    assert "no dummy at the top row end" not in result.stdout


def test_hbts_off_one_row_fail(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell, _, _ = draw_pair(layout)
    hbt = layout.cell("npn13G2")
    cell.insert(db.CellInstArray(hbt.cell_index(), db.Trans(PITCH, 3 * PITCH)))
    result = check(write(layout, tmp_path / "scattered.gds"))
    assert_fails(result, f"structure: {CELL}: HBTs not in rows: the horizontal row at y = 20.325 um holds 1")


def test_two_hbts_fail(tmp_path):
    result = check(synthetic(tmp_path, count=2))
    assert_fails(result, f"structure: {CELL}: 2 HBTs found, fewer than three")


def rows_file(tmp_path, **options):
    layout = db.Layout()
    layout.dbu = 0.001
    draw_rows(layout, **options)
    return write(layout, tmp_path / "rows.gds")


def test_two_rows_pass(tmp_path):
    result = check(rows_file(tmp_path))
    assert result.returncode == 0
    assert PASS in result.stdout
    assert "12 HBTs in 2 horizontal rows of 6 and 6" in result.stdout
    assert "row at y = -8.225 um, HBT 6 at x = 33.500 um: dummy" in result.stdout


@pytest.mark.parametrize("row, missing, kept, y", [(1, "right", "left", "-8.225"), (0, "left", "right", "0.225")])
def test_missing_dummy_in_one_of_two_rows_fails(tmp_path, row, missing, kept, y):
    dummies = [("left", "right"), ("left", "right")]
    dummies[row] = (kept,)
    result = check(rows_file(tmp_path, dummies=dummies))
    assert_fails(result, f"structure: {CELL}: no dummy at the {missing} end of the row at y = {y} um")
    assert result.stdout.count("no dummy at") == 1
    assert "no closed guard ring" not in result.stdout


@pytest.mark.parametrize("count, message", [(3, PASS), (2, "holds 2, fewer than three HBTs")])
def test_short_second_row(tmp_path, count, message):
    result = check(rows_file(tmp_path, counts=(6, count)))
    assert message in result.stdout
    assert result.returncode == (0 if message == PASS else 1)


def test_ring_around_one_of_two_rows_fails(tmp_path):
    result = check(rows_file(tmp_path, ringed=(0,)))
    assert_fails(result, RING_FAILURE)
    assert "the best holds 6" in result.stdout


def test_each_named_cell_is_judged(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    draw_pair(layout)
    draw_pair(layout, name="hbt_pair_open", ring=False)
    result = check(write(layout, tmp_path / "two.gds"), CELL, "hbt_pair_open")
    assert result.returncode == 1
    assert PASS in result.stdout
    assert "structure: hbt_pair_open: no closed guard ring around the HBTs" in result.stdout


@pytest.mark.parametrize("kind", ["missing", "empty", "text"])
def test_unreadable_file_fails(tmp_path, kind):
    path = tmp_path / f"{kind}.gds"
    if kind == "empty":
        path.write_bytes(b"")
    elif kind == "text":
        path.write_text("hbt_pair\nD A B B A D\n")
    result = check(path)
    assert result.returncode == 1
    assert f"structure: {CELL}: cannot read {path}" in result.stdout


def test_wrong_cell_name_fails(tmp_path):
    result = check(synthetic(tmp_path), "hbt_pair_x")
    assert result.returncode == 1
    assert "structure: hbt_pair_x: no such cell in the GDS" in result.stdout


@pytest.fixture(scope="module")
def npn13g2(tmp_path_factory):
    if not KLAYOUT or not PDK_ROOT:
        pytest.fail("klayout or PDK_ROOT is missing, so this test cannot run")
    out = tmp_path_factory.mktemp("pcell") / "npn13G2.gds"
    environment = dict(os.environ, KLAYOUT_PATH=f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout")
    command = [KLAYOUT, "-zz", "-r", str(PCELL_SCRIPT), "-rd", f"out={out}"]
    print("running", " ".join(command))
    result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    assert result.returncode == 0 and out.exists()
    layout = db.Layout()
    layout.read(str(out))
    return layout


def test_synthetic_hbt_matches_the_pcell(npn13g2):
    cell = npn13g2.cell("npn13G2_shapes")
    for layer, region in NPN13G2.items():
        index = npn13g2.find_layer(*layer)
        assert index is not None, f"the PCell draws nothing on {layer}"
        drawn = db.Region(cell.begin_shapes_rec(index))
        print("comparing", layer)
        assert (drawn ^ region).is_empty(), f"the synthetic HBT differs from the PCell on {layer}"


@pytest.mark.parametrize("dummies, message", [(("left", "right"), PASS),
                                              (("left",), f"structure: {CELL}: no dummy at the right row end")])
def test_pcell_pair(tmp_path, npn13g2, dummies, message):
    layout = db.Layout()
    layout.dbu = 0.001
    draw_pair(layout, device=npn13g2.cell("npn13G2_shapes"), dummies=dummies)
    result = check(write(layout, tmp_path / "pcell_pair.gds"))
    assert message in result.stdout
    assert result.returncode == (0 if message == PASS else 1)


@pytest.mark.parametrize("cell, rows", [("hbt_pair", "10 HBTs in a horizontal row"),
                                        ("doubler", "36 HBTs in 2 horizontal rows of 18 and 18")])
def test_built_cell(cell, rows):
    built = BUILT / f"{cell}.gds"
    if not built.exists():
        pytest.fail(f"{built.relative_to(ROOT)} has not been built; run make gds first")
    result = check(built, cell)
    assert result.returncode == 0
    assert f"structure: {cell}: pass" in result.stdout
    assert rows in result.stdout
