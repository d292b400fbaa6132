"""Common-centroid HBT pair."""

import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import klayout.db as db

from albtile import kit
from albtile.layout import spice
from albtile.layout.geometry import box, snap, via_box
from albtile.primitives import guard_ring

CELL = "hbt_pair"
MODEL = "npn13G2"
NX_MAX = 10

# Design rules in nm
VIA_PAD = kit.VIA_PAD
VIA_PITCH = 410
STRAP_HALF = kit.STRAP // 2
TRACK_PITCH = kit.TRACK_PITCH
TRACK_CLEARANCE = 310
TIE_HALF = 150


class PairError(Exception):
    pass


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


@dataclass
class Drawing:
    outline: db.Box
    row: list
    nx: int


def make_template(layout, nx, layers):
    cell = layout.create_cell(MODEL, "SG13_dev", {"Nx": nx})
    if cell is None:
        raise PairError(f"the kit made no {MODEL} PCell for Nx={nx}")

    # Find the collector and base bars by their pins, the emitter on Metal2
    bars = sorted((s.bbox() for s in cell.shapes(layers["metal1_pin"]).each()), key=lambda b: b.center().y)
    emitter = db.Region(cell.shapes(layers["metal2"])).bbox()

    # Find the PCell's own substrate ring, the one diffusion with a hole
    rings = [p for p in db.Region(cell.shapes(layers["activ"])).merged().each() if p.holes() == 1]
    if len(bars) != 2 or emitter.empty() or len(rings) != 1:
        raise PairError(f"the {MODEL} PCell for Nx={nx} is not as expected: {len(bars)} Metal1 pins, "
                        f"{len(rings)} substrate rings")
    hole = db.Polygon(list(rings[0].each_point_hole(0))).bbox()
    return Template(cell, bars[1], bars[0], emitter, rings[0].bbox(), hole)


def arrange(devices, collectors, substrate):
    """Order the devices as one row: a dummy, then A B B A per pair of units, then a dummy."""
    for device in devices:
        if device.kind != MODEL:
            raise PairError(f"{device.name}: {CELL} draws only {MODEL}, not {device.kind}")
        if device.bulk != substrate:
            raise PairError(f"{device.name}: bulk {device.bulk} cannot be drawn, only {substrate}")

    # Sort into sides and dummies
    dummies = [d for d in devices if set(d.terminals.values()) == {substrate}]
    sides = [[d for d in devices if d.collector == net] for net in collectors]
    stray = [d.name for d in devices if d not in dummies and all(d not in side for side in sides)]
    if stray:
        raise PairError(f"{' '.join(stray)}: collector is neither {' nor '.join(collectors)}, nor a dummy on {substrate}")

    # Check the counts
    counts = [len(side) for side in sides]
    if counts[0] != counts[1]:
        raise PairError(f"unequal sides: {counts[0]} on {collectors[0]}, {counts[1]} on {collectors[1]}")
    if counts[0] == 0 or counts[0] % 2:
        raise PairError(f"{counts[0]} devices per side; a common centroid needs an even count of at least 2")
    if len(dummies) != 2:
        raise PairError(f"{len(dummies)} dummies; the row needs one at each end")

    # Check the nets of each side
    for side, net in zip(sides, collectors):
        bases = {d.base for d in side}
        if len(bases) != 1:
            raise PairError(f"side {net} has more than one base net: {' '.join(sorted(bases))}")
    if sides[0][0].base == sides[1][0].base:
        raise PairError(f"both sides share the base net {sides[0][0].base}")
    emitters = {d.emitter for side in sides for d in side}
    if len(emitters) != 1 or substrate in emitters:
        raise PairError(f"the sides need one common emitter net other than {substrate}, not {' '.join(sorted(emitters))}")
    nets = [*collectors, sides[0][0].base, sides[1][0].base, *emitters, substrate]
    if len(set(nets)) != len(nets):
        raise PairError(f"collectors, bases, emitter and {substrate} must be apart, not {' '.join(nets)}")
    sizes = {d.nx for d in devices}
    if len(sizes) != 1:
        raise PairError(f"all devices need one Nx, not {' '.join(map(str, sorted(sizes)))}")
    if not 1 <= sizes.pop() <= NX_MAX:
        raise PairError(f"Nx must lie between 1 and {NX_MAX}, the PCell's range")

    # Interleave the sides
    a, b = (list(side) for side in sides)
    row = [dummies[0]]
    while a:
        row += [a.pop(0), b.pop(0), b.pop(0), a.pop(0)]
    return row + [dummies[1]]


def draw(layout, cell, devices, ports, collectors=("c1", "c2"), substrate="vss"):
    """Draw the pair into cell and return its outline, row and Nx."""
    row = arrange(devices, collectors, substrate)
    layer = {name: layout.layer(*number) for name, number in (
        ("activ", kit.ACTIV), ("metal1", kit.METAL1), ("metal1_pin", kit.METAL1_PIN), ("via1", kit.VIA1),
        ("metal2", kit.METAL2), ("via2", kit.VIA2), ("metal3", kit.METAL3), ("metal1_text", kit.METAL1_TEXT),
        ("metal2_text", kit.METAL2_TEXT), ("metal3_text", kit.METAL3_TEXT), ("boundary", kit.PR_BOUNDARY))}

    def insert(name, shape):
        cell.shapes(layer[name]).insert(shape)

    nx = row[0].nx
    template = make_template(layout, nx, layer)
    pitch = template.pitch

    # Place the row
    xs = []
    for k in range(len(row)):
        cell.insert(db.CellInstArray(template.cell.cell_index(), db.Trans(k * pitch, 0)))
        xs.append(k * pitch)

    # Ring the row over the outer sides of the PCells' own rings, so that they get contacts
    width = template.hole.left - template.tap.left
    hole = template.hole
    inner = db.Box(hole.left, hole.bottom, hole.right + xs[-1], hole.top)
    ring = guard_ring.draw(layout, cell, inner, width, "ptap")

    # Tie the dummies' collector and base to the ring
    for x in (xs[0], xs[-1]):
        centre = x + template.centre
        for bar, band in ((template.collector, ring["top"]), (template.base, ring["bottom"])):
            insert("metal1", box(centre - TIE_HALF, snap(bar.center()).y, centre + TIE_HALF, snap(band.center()).y))

    # Tie the dummies' emitters outwards to the ring's ends
    plate = template.emitter
    middle = snap(plate.center()).y
    for x, band, edge, outward in ((xs[0], ring["left"], plate.left, -1), (xs[-1], ring["right"], plate.right, 1)):
        centre = snap(band.center()).x
        insert("metal2", box(centre + outward * VIA_PAD, plate.bottom, x + edge, plate.top))
        for dy in (-VIA_PITCH // 2, VIA_PITCH // 2):
            insert("via1", via_box(centre, middle + dy))

    # Join the emitters of the sides
    active = xs[1:-1]
    insert("metal2", box(active[0] + plate.left, plate.bottom, active[-1] + plate.right, plate.top))

    # Pick tracks: side A takes the outer collector and inner base track, side B the reverse,
    # so that each side has one long and one short riser.
    first = template.collector.top + TRACK_CLEARANCE
    last = template.base.bottom - TRACK_CLEARANCE
    side_a, side_b = row[1], row[2]
    tracks = {
        side_a.collector: (template.collector, first + TRACK_PITCH),
        side_b.collector: (template.collector, first),
        side_a.base: (template.base, last),
        side_b.base: (template.base, last - TRACK_PITCH),
    }
    left = active[0] + template.centre - VIA_PAD
    right = active[-1] + template.centre + VIA_PAD

    # Rise from each bar to its track
    labels = {}
    for net, (bar, y) in tracks.items():
        insert("metal3", box(left, y - STRAP_HALF, right, y + STRAP_HALF))
        for device, x in zip(row[1:-1], active):
            if net not in device.terminals.values():
                continue
            centre = x + template.centre
            start = snap(bar.center()).y
            reach = VIA_PAD if y > start else -VIA_PAD
            insert("via1", via_box(centre, start))
            insert("metal2", box(centre - STRAP_HALF, start - reach, centre + STRAP_HALF, y + reach))
            insert("via2", via_box(centre, y))
        labels[net] = ("metal3_text", db.Point((left + right) // 2, y))
    labels[side_a.emitter] = ("metal2_text", db.Point((active[0] + active[-1]) // 2 + template.centre, middle))
    labels[substrate] = ("metal1_text", ring["bottom"].center())

    # Label the ports
    for port in ports:
        if port not in labels:
            raise PairError(f"port {port} reaches no device")
        name, point = labels[port]
        cell.shapes(layer[name]).insert(db.Text(port, db.Trans(snap(point))))

    # Bound the drawing
    outline = cell.bbox()
    insert("boundary", outline)
    return Drawing(outline, row, nx)


def build(netlist, out):
    print(f"{CELL}: reading {netlist}")
    ports, devices = spice.read(netlist, CELL, bipolar=True)

    # Draw the cell
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(CELL)
    drawing = draw(layout, top, devices, ports)

    # Write the stream
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(out)
    width, height = drawing.outline.width() / 1000, drawing.outline.height() / 1000
    order = " ".join(d.name for d in drawing.row)
    print(f"{CELL}: wrote {out}, {len(drawing.row)} {MODEL} with Nx={drawing.nx} in the row {order}, "
          f"{width:.2f} x {height:.2f} um = {width * height:.1f} um2")


if __name__ == "__main__":
    arguments = globals()
    try:
        build(arguments.get("netlist", f"build/netlist/{CELL}.spice"), arguments.get("out", f"build/gds/{CELL}.gds"))
    except (OSError, spice.NetlistError, PairError) as error:
        print(f"{CELL}: error: {error}", file=sys.stderr)
        sys.exit(1)
