"""Closed tap rings."""

import klayout.db as db

from albtile import kit

CONT_SIZE = 160
CONT_SPACE = 180
PSD_OVER_ACTIV = 30
NWELL_OVER_ACTIV = 240
PSD_SPACE = 310
PSD_ENCLOSED_AREA = 250000
NWELL_SPACE = 620


def sides(outer, width):
    left, bottom, right, top = outer.left, outer.bottom, outer.right, outer.top
    return {
        "bottom": db.Box(left, bottom, right, bottom + width),
        "top": db.Box(left, top - width, right, top),
        "left": db.Box(left, bottom + width, left + width, top - width),
        "right": db.Box(right - width, bottom + width, right, top - width),
    }


def snap(value):
    return value - value % kit.GRID


def contacts(band, along_x, keep_out):
    pitch = CONT_SIZE + CONT_SPACE
    margin = (min(band.width(), band.height()) - CONT_SIZE) // 2
    if along_x:
        start, stop, centre = band.left + margin, band.right - margin, snap((band.bottom + band.top) // 2)
    else:
        start, stop, centre = band.bottom + keep_out, band.top - keep_out, snap((band.left + band.right) // 2)
    count = max(1, (stop - start - CONT_SIZE) // pitch + 1)
    offset = snap(start + (stop - start - CONT_SIZE - (count - 1) * pitch) // 2)
    boxes = []
    for k in range(count):
        low = offset + k * pitch
        if along_x:
            boxes.append(db.Box(low, centre - CONT_SIZE // 2, low + CONT_SIZE, centre + CONT_SIZE // 2))
        else:
            boxes.append(db.Box(centre - CONT_SIZE // 2, low, centre + CONT_SIZE // 2, low + CONT_SIZE))
    return boxes


def draw(layout, cell, inner, width=400, kind="ptap"):
    """Draw a ring of the given width around the inner box (dbu) and return its Metal1 sides."""
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"unknown tap kind {kind}")
    if width < CONT_SIZE + 140:
        raise ValueError(f"ring width {width} leaves no room for a contact")

    # Refuse a hole too small for the implant or well ring's own space rule
    if kind == "ptap":
        grown, space, area = PSD_OVER_ACTIV, PSD_SPACE, PSD_ENCLOSED_AREA
    else:
        grown, space, area = NWELL_OVER_ACTIV, NWELL_SPACE, 0
    hole = inner.enlarged(-grown, -grown)
    if hole.empty() or min(hole.width(), hole.height()) < space or hole.area() < area:
        raise ValueError(f"a {kind} ring cannot close around a box of {inner.width()} x {inner.height()} dbu")

    outer = inner.enlarged(width, width)
    layer = {name: layout.layer(*number) for name, number in
             (("activ", kit.ACTIV), ("cont", kit.CONT), ("metal1", kit.METAL1), ("psd", kit.PSD), ("nwell", kit.NWELL))}
    bands = sides(outer, width)

    # Draw diffusion, metal and contacts
    for name, band in bands.items():
        cell.shapes(layer["activ"]).insert(band)
        cell.shapes(layer["metal1"]).insert(band)
        keep_out = max(0, CONT_SPACE + CONT_SIZE // 2 - width // 2)
        for box in contacts(band, name in ("bottom", "top"), keep_out):
            cell.shapes(layer["cont"]).insert(box)

    # Draw the implant or the well. An ntap needs no nSD: Activ outside pSD is N+ in this kit.
    ring = db.Region(outer.enlarged(grown, grown)) - db.Region(hole)
    cell.shapes(layer["psd" if kind == "ptap" else "nwell"]).insert(ring)
    return bands
