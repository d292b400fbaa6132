"""Guard ring closure, contacts and implants."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from albtile import kit
from albtile.primitives import guard_ring
from albtile.primitives.ring_sheet import PORTS, RESISTOR_PINS, SIZES, draw_rings

SHEET = ROOT / "albtile" / "primitives" / "ring_sheet.py"
KLAYOUT = shutil.which(os.environ.get("KLAYOUT", "klayout"))
PDK_ROOT = os.environ.get("PDK_ROOT", "")

CASES = [(kind, *size) for kind, sizes in SIZES.items() for size in sizes]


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


def ring_sheet():
    layout = new_layout()
    cell = layout.create_cell("guard_rings")
    draw_rings(layout, cell)
    return layout, cell


def test_sheet_holds_every_size():
    layout, cell = ring_sheet()
    activ = list(region(layout, cell, kit.ACTIV).each())
    rings = [polygon for polygon in activ if polygon.holes() == 1]
    print(f"sheet: {len(rings)} rings for {len(CASES)} sizes")
    assert len(rings) == len(CASES) == len(activ)
    for kind, width, height, ring in CASES:
        assert any(polygon.bbox().width() == width + 2 * ring and polygon.bbox().height() == height + 2 * ring
                   for polygon in rings), (kind, width, height, ring)


def labels(layout, cell):
    return [shape for shape in cell.shapes(layout.layer(*kit.METAL1_TEXT)).each() if shape.is_text()]


def test_sheet_labels_every_ring():
    layout, cell = ring_sheet()
    metal = region(layout, cell, kit.METAL1)
    texts = labels(layout, cell)
    names = sorted({shape.text_string for shape in texts})
    print(f"sheet labels: {' '.join(names)}")
    assert names == sorted(set(PORTS) - set(RESISTOR_PINS))
    assert all(metal.interacting(db.Region(shape.bbox().enlarged(1, 1))).count() for shape in texts)


@pytest.mark.usefixtures("klayout_and_kit")
def test_built_sheet_labels_every_port(tmp_path):
    gds, netlist = tmp_path / "guard_rings.gds", tmp_path / "guard_rings.spice"
    command = [KLAYOUT, "-zz", "-r", str(SHEET), "-rd", f"gds={gds}", "-rd", f"netlist={netlist}"]
    print("running", " ".join(command))
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, KLAYOUT_PATH=f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout"))
    print(run.stdout, run.stderr)
    assert run.returncode == 0
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    metal = region(layout, cell, kit.METAL1)
    texts = labels(layout, cell)
    assert sorted({shape.text_string for shape in texts}) == sorted(PORTS)
    assert all(metal.interacting(db.Region(shape.bbox().enlarged(1, 1))).count() for shape in texts)
    assert f".subckt guard_rings {' '.join(PORTS)}" in netlist.read_text()


@pytest.mark.usefixtures("klayout_and_kit")
def test_sheet_refuses_no_output():
    run = subprocess.run([KLAYOUT, "-zz", "-r", str(SHEET)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(run.stdout, run.stderr)
    assert run.returncode == 1
    assert "give -rd gds" in run.stderr
