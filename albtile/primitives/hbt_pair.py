"""Common-centroid HBT pair and doubler."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import klayout.db as db

from albtile import kit
from albtile.layout import spice
from albtile.layout.geometry import box, snap, via_box
from albtile.primitives import guard_ring, hbt_rows
from albtile.primitives.hbt_rows import MODEL, ArrangementError

# Design rules in nm
VIA_PAD = kit.VIA_PAD
VIA_PITCH = 410
STRAP_HALF = kit.STRAP // 2
TRACK_PITCH = kit.TRACK_PITCH
TRACK_CLEARANCE = 310
JOIN_CLEARANCE = 300
METAL2_AREA = 144000
EMITTER_STRAP = 1000


@dataclass
class Template:
    cell: db.Cell
    collector: db.Box
    base: db.Box
    emitter: db.Box
    tap: db.Box
    hole: db.Box

    @property
    def centre(self):
        return snap(self.collector.center()).x

    # Step so that neighbouring devices share one side of their substrate rings
    @property
    def pitch(self):
        return self.tap.width() - (self.hole.left - self.tap.left)


def make_template(layout, nx, layers):
    cell = layout.create_cell(MODEL, "SG13_dev", {"Nx": nx})
    if cell is None:
        raise ArrangementError(f"the kit made no {MODEL} PCell for Nx={nx}")

    # Find the collector and base bars by their pins, the emitter on Metal2
    bars = sorted((s.bbox() for s in cell.shapes(layers["metal1_pin"]).each()), key=lambda b: b.center().y)
    emitter = db.Region(cell.shapes(layers["metal2"])).bbox()

    # Find the PCell's own substrate ring, the one diffusion with a hole
    rings = [p for p in db.Region(cell.shapes(layers["activ"])).merged().each() if p.holes() == 1]
    if len(bars) != 2 or emitter.empty() or len(rings) != 1:
        raise ArrangementError(f"the {MODEL} PCell for Nx={nx} is not as expected: {len(bars)} Metal1 pins, "
                               f"{len(rings)} substrate rings")
    hole = db.Polygon(list(rings[0].each_point_hole(0))).bbox()
    return Template(cell, bars[1], bars[0], emitter, rings[0].bbox(), hole)


@dataclass
class Drawing:
    outline: db.Box
    rows: list
    nx: int
    risers: dict


def join_slots(template, xs, count):
    """Centres of the Metal2 joins in the gap between each end dummy and its neighbour, left end first."""
    plate = template.emitter
    gap = xs[1] + plate.left - (xs[0] + plate.right)
    if (count - 1) * TRACK_PITCH + kit.STRAP > gap - 2 * JOIN_CLEARANCE:
        raise ArrangementError(f"{count} track joins do not fit the {gap} nm beside an end dummy")
    start = xs[0] + plate.right + JOIN_CLEARANCE + STRAP_HALF
    left = [start + k * TRACK_PITCH for k in range(count)]
    right = [xs[-1] + plate.left - JOIN_CLEARANCE - STRAP_HALF - k * TRACK_PITCH for k in range(count)]
    return left, right


def draw(layout, cell, devices, ports, kind=hbt_rows.KINDS["hbt_pair"], substrate="vss"):
    """Draw the cell's rows into cell and return its outline, rows, Nx and riser lengths."""
    arrangement = hbt_rows.arrange(devices, kind, ports, substrate)
    layer = {name: layout.layer(*number) for name, number in (
        ("activ", kit.ACTIV), ("metal1", kit.METAL1), ("metal1_pin", kit.METAL1_PIN), ("via1", kit.VIA1),
        ("metal2", kit.METAL2), ("via2", kit.VIA2), ("metal3", kit.METAL3), ("metal1_text", kit.METAL1_TEXT),
        ("metal2_text", kit.METAL2_TEXT), ("metal3_text", kit.METAL3_TEXT), ("boundary", kit.PR_BOUNDARY))}

    def insert(name, shape, frame=db.Trans()):
        cell.shapes(layer[name]).insert(shape.transformed(frame))

    nx = arrangement.nx
    template = make_template(layout, nx, layer)
    pitch = template.pitch
    if pitch != hbt_rows.pitch_nm(nx):
        raise ArrangementError(f"the {MODEL} PCell for Nx={nx} steps at {pitch} nm, not the {hbt_rows.pitch_nm(nx)} nm "
                               "that the row plan assumes")
    rows = arrangement.rows
    xs = [k * pitch for k in range(len(rows[0]))]
    plate = template.emitter
    hole = template.hole
    width = hole.left - template.tap.left

    # Stack the collector tracks above the row and the base tracks below it. A second row is the first one's
    # mirror image about the middle of the base stack, which it shares; the rows share one wall of their
    # substrate rings unless the stack needs more room.
    collector_ys = [template.collector.top + TRACK_CLEARANCE + k * TRACK_PITCH
                    for k in range(len(arrangement.collector_stack))]
    stack = len(arrangement.base_stack)
    if len(rows) == 1:
        base_ys = [template.base.bottom - TRACK_CLEARANCE - k * TRACK_PITCH for k in range(stack)]
        frames = [db.Trans()]
    else:
        half = (stack - 1) * TRACK_PITCH // 2
        axis = min(template.tap.bottom + width // 2, template.base.bottom - TRACK_CLEARANCE - half)
        axis -= axis % kit.GRID
        base_ys = [axis + half - k * TRACK_PITCH for k in range(stack)]
        frames = [db.Trans(), db.Trans(0, True, 0, 2 * axis)]

    # Place the rows
    for frame in frames:
        for k in range(len(xs)):
            cell.insert(db.CellInstArray(template.cell.cell_index(), frame * db.Trans(xs[k], 0)))

    # Ring the rows over the outer sides of the PCells' own rings, so that they get contacts
    top = db.Box(hole.left, hole.bottom, hole.right + xs[-1], hole.top)
    inner = top + top.transformed(frames[-1])
    ring = guard_ring.draw(layout, cell, inner, width, "ptap")

    # Tie each end dummy's collector and base outwards to the ring on Metal1, its emitter on Metal2
    middle = snap(plate.center()).y
    for frame in frames:
        for x, band, outward in ((xs[0], ring["left"], -1), (xs[-1], ring["right"], 1)):
            centre = snap(band.center()).x
            for bar in (template.collector, template.base):
                edge = x + (bar.left if outward < 0 else bar.right)
                insert("metal1", box(centre, bar.bottom, edge, bar.top), frame)
            edge = x + (plate.left if outward < 0 else plate.right)
            insert("metal2", box(centre + outward * VIA_PAD, plate.bottom, edge, plate.top), frame)
            for dy in (-VIA_PITCH // 2, VIA_PITCH // 2):
                insert("via1", via_box(centre, middle + dy), frame)

    # Join the emitters of each row, and of the two rows between every pair of neighbours
    active = xs[1:-1]
    for frame in frames:
        insert("metal2", box(active[0] + plate.left, plate.bottom, active[-1] + plate.right, plate.top), frame)
    if len(frames) > 1:
        low = plate.transformed(frames[1])
        for x in active[:-1]:
            between = x + template.centre + pitch // 2
            insert("metal2", box(between - EMITTER_STRAP // 2, low.bottom, between + EMITTER_STRAP // 2, plate.top))

    # Rise from each bar to the slot's track
    risers = {}
    for frame, row in zip(frames, rows):
        for slot, x in zip(row, xs):
            if slot.dummy:
                continue
            centre = x + template.centre
            for bar, y in ((template.collector, collector_ys[slot.collector_track]),
                           (template.base, base_ys[slot.base_track])):
                start = snap(bar.center()).y
                reach = VIA_PAD if y > start else -VIA_PAD
                insert("via1", via_box(centre, start), frame)
                insert("metal2", box(centre - STRAP_HALF, start - reach, centre + STRAP_HALF, y + reach), frame)
                insert("via2", via_box(centre, y), frame)
                risers[slot.device.name] = risers.get(slot.device.name, 0) + abs(y - start)

    # Join the near and far track of every net at both row ends, then run the tracks between the joins
    nets = [(arrangement.collector_stack, collector_ys, frames), (arrangement.base_stack, base_ys, frames[:1])]
    joins = [(stack, ys, places, k) for stack, ys, places in nets for k in range(len(stack) // 2)]
    left, right = join_slots(template, xs, len(joins))
    for (stack, ys, places, k), slots in zip(joins, zip(left, right)):
        spots = sorted(frame.trans(db.Point(0, y)).y for frame in places for y in (ys[k], ys[-1 - k]))
        length = max(spots[-1] - spots[0] + 2 * VIA_PAD, METAL2_AREA // kit.STRAP)
        reach = math.ceil((length - spots[-1] + spots[0]) / (2 * kit.GRID)) * kit.GRID
        for x in slots:
            insert("metal2", box(x - STRAP_HALF, spots[0] - reach, x + STRAP_HALF, spots[-1] + reach))
            for y in spots:
                insert("via2", via_box(x, y))
    start, stop = min(left) - VIA_PAD, max(right) + VIA_PAD
    labels = {}
    for stack, ys, places in nets:
        for frame in places:
            for net, y in zip(stack, ys):
                insert("metal3", box(start, y - STRAP_HALF, stop, y + STRAP_HALF), frame)
                labels.setdefault(net, ("metal3_text", db.Point((start + stop) // 2, y)))
    labels[arrangement.emitter] = ("metal2_text", db.Point((active[0] + active[-1]) // 2 + template.centre, middle))
    labels[substrate] = ("metal1_text", ring["bottom"].center())

    # Label the ports
    for port in ports:
        if port not in labels:
            raise ArrangementError(f"port {port} reaches no device")
        name, point = labels[port]
        cell.shapes(layer[name]).insert(db.Text(port, db.Trans(snap(point))))

    # Bound the drawing
    outline = cell.bbox()
    insert("boundary", outline)
    return Drawing(outline, rows, nx, risers)


def build(netlist, out, name="hbt_pair"):
    if name not in hbt_rows.KINDS:
        raise ArrangementError(f"no cell {name}; this generator draws {' and '.join(hbt_rows.KINDS)}")
    print(f"{name}: reading {netlist}")
    ports, devices = spice.read(netlist, name, bipolar=True)

    # Draw the cell
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    drawing = draw(layout, top, devices, ports, hbt_rows.KINDS[name])

    # Write the stream
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(out)
    width, height = drawing.outline.width() / 1000, drawing.outline.height() / 1000
    orders = [" ".join(slot.device.name for slot in row) for row in drawing.rows]
    where = f"in the row {orders[0]}" if len(orders) == 1 else f"in {len(orders)} rows, {' over '.join(orders)}"
    count = sum(len(row) for row in drawing.rows)
    print(f"{name}: wrote {out}, {count} {MODEL} with Nx={drawing.nx} {where}, "
          f"{width:.2f} x {height:.2f} um = {width * height:.1f} um2")


if __name__ == "__main__":
    arguments = globals()
    name = arguments.get("cell", "hbt_pair")
    try:
        build(arguments.get("netlist", f"build/netlist/{name}.spice"), arguments.get("out", f"build/gds/{name}.gds"), name)
    except (OSError, spice.NetlistError, ArrangementError) as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        sys.exit(1)
