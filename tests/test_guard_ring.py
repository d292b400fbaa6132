"""Guard ring closure, contacts and implants."""

import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from albtile import kit
from albtile.primitives import guard_ring

# Inner box width, height and ring width in nm. The sheet that this file writes when run holds each
# of them, and it was clean in signoff's DRC in a run outside CI. Add a size only after running the
# sheet through DRC again.
SIZES = {
    "ptap": [(1000, 1000, 400), (4000, 2000, 400), (12000, 1500, 500), (3000, 8000, 600)],
    "ntap": [(1500, 1500, 400), (4000, 2000, 400), (12000, 1500, 500), (3000, 8000, 600)],
}
CASES = [(kind, *size) for kind, sizes in SIZES.items() for size in sizes]
SHEET_GAP = 5000
SHEET_CELL = "guard_rings"


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def region(layout, cell, number):
    return db.Region(cell.begin_shapes_rec(layout.layer(*number))).merged()


def draw_one(kind, width, height, ring):
    layout = new_layout()
    cell = layout.create_cell("ring")
    inner = db.Box(0, 0, width, height)
    bands = guard_ring.draw(layout, cell, inner, ring, kind)
    return layout, cell, inner, bands


def draw_sheet():
    """Draw every test size side by side, ptap in one row and ntap above it."""
    layout = new_layout()
    cell = layout.create_cell(SHEET_CELL)
    y = 0
    for kind, sizes in SIZES.items():
        x = 0
        for width, height, ring in sizes:
            guard_ring.draw(layout, cell, db.Box(x, y, x + width, y + height), ring, kind)
            x += width + 2 * ring + SHEET_GAP
        y += max(height + 2 * ring for _, height, ring in sizes) + SHEET_GAP
    return layout


@pytest.mark.parametrize("kind,width,height,ring", CASES)
def test_ring_is_closed(kind, width, height, ring):
    layout, cell, inner, _ = draw_one(kind, width, height, ring)
    activ = region(layout, cell, kit.ACTIV)
    polygons = list(activ.each())
    print(f"{kind} {width} x {height} nm, ring {ring}: {len(polygons)} Activ polygon(s)")
    assert len(polygons) == 1
    assert polygons[0].holes() == 1
    hole = db.Region(db.Polygon(list(polygons[0].each_point_hole(0))))
    assert (db.Region(inner) - hole).is_empty()
    assert activ.bbox() == inner.enlarged(ring, ring)


@pytest.mark.parametrize("kind,width,height,ring", CASES)
def test_contacts_on_every_side(kind, width, height, ring):
    layout, cell, inner, bands = draw_one(kind, width, height, ring)
    contacts = region(layout, cell, kit.CONT)
    activ = region(layout, cell, kit.ACTIV)
    metal = region(layout, cell, kit.METAL1)
    for name, band in bands.items():
        count = contacts.interacting(db.Region(band)).count()
        print(f"{kind} {width} x {height} nm, {name} side: {count} contacts")
        assert count >= 1
    assert (contacts - activ.sized(-70)).is_empty()
    assert (contacts - metal).is_empty()
    assert (activ ^ metal).is_empty()


@pytest.mark.parametrize("kind,width,height,ring", CASES)
def test_implant_or_well(kind, width, height, ring):
    layout, cell, inner, _ = draw_one(kind, width, height, ring)
    activ = region(layout, cell, kit.ACTIV)
    psd = region(layout, cell, kit.PSD)
    nwell = region(layout, cell, kit.NWELL)
    print(f"{kind} {width} x {height} nm: pSD {psd.count()}, NWell {nwell.count()} polygon(s)")
    if kind == "ptap":
        assert nwell.is_empty()
        assert (activ.sized(30) - psd).is_empty()
    else:
        assert psd.is_empty()
        assert (activ.sized(240) - nwell).is_empty()


@pytest.mark.parametrize("kind,width,height", [("ptap", 300, 2000), ("ntap", 1000, 1000), ("ntap", 5000, 900)])
def test_refuses_a_hole_too_small(kind, width, height):
    print(f"{kind} around {width} x {height} nm")
    with pytest.raises(ValueError, match="cannot close"):
        draw_one(kind, width, height, 400)


def test_refuses_unknown_kind():
    with pytest.raises(ValueError, match="unknown tap kind"):
        draw_one("nwell", 2000, 2000, 400)


def test_sheet_holds_every_size():
    layout = draw_sheet()
    cell = layout.top_cell()
    rings = list(region(layout, cell, kit.ACTIV).each())
    print(f"sheet: {len(rings)} rings for {len(CASES)} sizes")
    assert len(rings) == len(CASES)
    assert all(polygon.holes() == 1 for polygon in rings)


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / f"{SHEET_CELL}.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    draw_sheet().write(str(out))
    print(f"{SHEET_CELL}: wrote {out}, {len(CASES)} rings")
