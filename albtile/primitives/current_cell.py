"""Unit current cell."""

import json
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import klayout.db as db

from albtile import kit
from albtile.layout.geometry import box

CELL = "current_cell"
MODEL = "nmos"
PINS = ("tail", "dump", "gate", "select", "select_bar", "source", "bulk")
PLACEHOLDER = {"source": {"w": 4.0, "l": 1.0, "ng": 2}, "switch": {"w": 1.0, "l": 0.13, "ng": 1}}

# Design rules in nm
ACTIV_SPACE = 210
POLY_SPACE = 180
METAL1_SPACE = 180
STRAP_PITCH = 500
STRAP_MARGIN = 250
STRAP_SPACE = 210
STRAP_CAP = kit.VIA_PAD
GATE_GAP = 180
POLY_TO_ACTIV = 70
GATE_STRAP = 130
PAD = 300
PAD_HALF = PAD // 2
METAL_PAD_HALF = 155
CONT_HALF = 80
VIA_LAND_HALF = 105
BAR = 230
BRIDGE = 200
JOIN = 230
TIE_ACTIV_HALF = 230
TIE_PSD_HALF = 260
TIE_METAL_HALF_X = 170
TIE_METAL_HALF_Y = PAD_HALF
TIE_TO_NPLUS = 440
FINGER_MIN = 300
STEPS_MAX = 2000

# Spacings held across the joints between abutted tiles, as (layer, layer, nm)
JOINTS = (
    ("activ", "activ", ACTIV_SPACE),
    ("poly", "poly", POLY_SPACE),
    ("poly", "activ", 70),
    ("cont", "cont", 180),
    ("cont", "poly", 110),
    ("metal1", "metal1", METAL1_SPACE),
    ("psd", "psd", 310),
    ("psd", "nplus", 180),
    ("psd", "gate", 300),
)

# Spacings held between the substrate tie and the devices
TIE_TO_REST = (
    ("activ", "activ", ACTIV_SPACE),
    ("activ", "poly", 70),
    ("cont", "poly", 110),
    ("metal1", "metal1", METAL1_SPACE),
    ("psd", "nplus", 180),
    ("psd", "gate", 300),
)

# Spacings held between the source and the switches above it
SWITCH_TO_SOURCE = (
    ("activ", "activ", ACTIV_SPACE),
    ("poly", "poly", POLY_SPACE),
    ("poly", "activ", 70),
    ("cont", "activ", 140),
    ("cont", "poly", 110),
    ("metal1", "metal1", METAL1_SPACE),
)


class CellError(Exception):
    pass


@dataclass
class Device:
    cell: db.Cell
    activ: db.Box
    columns: list
    fingers: list


@dataclass
class Template:
    cell: db.Cell
    width: int
    height: int
    pins: dict

    @property
    def area_um2(self):
        return self.width * self.height / 1e6


def layers_of(layout):
    return {name: layout.layer(*number) for name, number in (
        ("activ", kit.ACTIV), ("poly", kit.GATPOLY), ("cont", kit.CONT), ("metal1", kit.METAL1),
        ("psd", kit.PSD))}


def checked_sizes(sizes):
    """Return the source and switch sizes as (w, l, ng), refusing any that the PCell cannot draw."""
    if not isinstance(sizes, dict):
        raise CellError("sizes must map source and switch to w, l and ng")
    checked = {}
    for name in ("source", "switch"):
        size = sizes.get(name)
        if not isinstance(size, dict):
            raise CellError(f"sizes has no {name} with w, l and ng")
        if size.get("kind", "nmos") != "nmos":
            raise CellError(f"{name} is a {size['kind']}; the unit draws only nmos")
        w, l, ng = size.get("w"), size.get("l"), size.get("ng")
        for key, value in (("w", w), ("l", l)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise CellError(f"{name}.{key} is {value!r}, not a positive number of um")
        if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
            raise CellError(f"{name}.ng is {ng!r}, not a whole number of fingers")
        if l < kit.LMIN_UM:
            raise CellError(f"{name}.l of {l:g} um is below the kit's {kit.LMIN_UM:g} um")
        # Refuse fingers under 0.3 um, where the PCell draws a dog-bone diffusion that the straps do not expect
        if round(w / ng * 1000) < FINGER_MIN:
            raise CellError(f"{name}: a finger of {w / ng:g} um is under the {FINGER_MIN / 1000:g} um that the unit draws")
        checked[name] = (w, l, ng)
    return checked


def make_device(layout, size, layers):
    w, l, ng = size
    params = {"w": f"{w:.6g}u", "l": f"{l:.6g}u", "ng": str(ng)}
    cell = layout.create_cell(MODEL, "SG13_dev", params)
    if cell is None:
        raise CellError(f"the kit made no {MODEL} PCell for {params}")
    activ = db.Region(cell.shapes(layers["activ"])).merged().bbox()
    columns = sorted((s.bbox() for s in cell.shapes(layers["metal1"]).each()), key=lambda b: b.left)
    fingers = sorted((s.bbox() for s in cell.shapes(layers["poly"]).each()), key=lambda b: b.left)
    contacts = cell.shapes(layers["cont"]).size()
    if len(columns) != ng + 1 or len(fingers) != ng or not contacts or activ.empty():
        raise CellError(f"the {MODEL} PCell for {params} is not as expected: {len(columns)} contact columns, "
                        f"{len(fingers)} gates")
    return Device(cell, activ, columns, fingers)


class Drawing:
    def __init__(self, cell, layers):
        self.cell = cell
        self.layers = layers

    def add(self, name, shape, trans=db.Trans()):
        self.cell.shapes(self.layers[name]).insert(shape.transformed(trans))


@dataclass
class Switch:
    shapes: list
    drain: db.Point
    gate: db.Point
    down: list
    up: list


def switch_straps(device):
    """Return a switch's straps and pins in its own frame.

    The columns counted from the right edge in steps of two carry x down to the bridge, the others
    carry the drain up past the gate strap."""
    top = device.activ.top
    ng = len(device.fingers)
    columns = device.columns
    down = [c for k, c in enumerate(columns) if (ng - k) % 2 == 0]
    up = [c for k, c in enumerate(columns) if (ng - k) % 2 == 1]
    pad_bottom = top + GATE_GAP
    pad_top = pad_bottom + PAD
    level = pad_bottom + PAD_HALF
    shapes = []

    # Land the drain on its column, or on a bar that joins several
    if len(up) == 1:
        column = up[0]
        x = column.center().x
        shapes.append(("metal1", box(column.left, top, column.right, pad_top)))
        shapes.append(("metal1", box(x - VIA_LAND_HALF, pad_bottom, x + VIA_LAND_HALF, pad_top)))
        drain = db.Point(x, level)
        drain_right = max(column.right, x + VIA_LAND_HALF)
    else:
        x = up[0].center().x
        bottom = pad_top + METAL1_SPACE
        for column in up:
            shapes.append(("metal1", box(column.left, top, column.right, bottom + JOIN)))
        shapes.append(("metal1", box(min(up[0].left, x - STRAP_CAP), bottom, up[-1].right, bottom + JOIN)))
        drain = db.Point(x, bottom + JOIN // 2)
        drain_right = up[-1].right

    # Join the gates over the diffusion and contact them over the last x column
    centre = max(down[-1].center().x, drain.x + STRAP_PITCH, drain_right + METAL1_SPACE + METAL_PAD_HALF)
    centre += (-centre) % 10
    for finger in device.fingers:
        if finger.top < pad_bottom:
            shapes.append(("poly", box(finger.left, finger.top, finger.right, pad_bottom)))
    left = min(device.fingers[0].left, centre - PAD_HALF)
    right = max(device.fingers[-1].right, centre + PAD_HALF)
    shapes.append(("poly", box(left, pad_bottom, right, pad_top)))
    shapes.append(("cont", box(centre - CONT_HALF, level - CONT_HALF, centre + CONT_HALF, level + CONT_HALF)))
    shapes.append(("metal1", box(centre - METAL_PAD_HALF, pad_bottom, centre + METAL_PAD_HALF, pad_top)))
    return Switch(shapes, drain, db.Point(centre, level), down, up)


def parts_clash(first, second, rules):
    """Name the first rule that two drawn parts break, or None."""
    for one, other, space in rules:
        for a, b in ((one, other), (other, one)):
            if a not in first or b not in second:
                continue
            if not first[a].interacting(second[b]).is_empty() or not first[a].separation_check(second[b], space).is_empty():
                return f"{a} to {b} under {space} nm"
    return None


def neighbour_clash(regions, dx, dy):
    return parts_clash(regions, {name: region.moved(dx, dy) for name, region in regions.items()}, JOINTS)


def part_regions(layers, instances, shapes):
    regions = {name: db.Region() for name in ("activ", "poly", "cont", "metal1")}
    for cell, trans in instances:
        for name, region in regions.items():
            region.insert(db.Region(cell.begin_shapes_rec(layers[name])).transformed(trans))
    for name, shape, trans in shapes:
        regions[name].insert(shape.transformed(trans))
    return {name: region.merged() for name, region in regions.items()}


def bridge_box(local, transs, drains, switch_bottom):
    """The Metal1 bar that joins x, one Metal1 space under any drain column that it passes."""
    xs = [c.transformed(t) for t in transs for c in local.down]
    ups = [c.transformed(t) for t in transs for c in local.up]
    left = min(b.left for b in xs + drains)
    right = max(b.right for b in xs + drains)
    passes = any(u.right > left - METAL1_SPACE and u.left < right + METAL1_SPACE for u in ups)
    top = switch_bottom - (METAL1_SPACE if passes else 0)
    return box(left, top - BRIDGE, right, top)


def joint_regions(layout, cell, layers):
    regions = {name: db.Region(cell.begin_shapes_rec(layers[name])).merged()
               for name in ("activ", "poly", "cont", "metal1", "psd")}
    regions["nplus"] = regions["activ"] - regions["psd"]
    regions["gate"] = regions["poly"] & regions["nplus"]
    return regions


def make(layout, sizes):
    """Draw the unit tile and return it with its pitch and pins (nm, in the tile's own frame)."""
    size = checked_sizes(sizes)
    layers = layers_of(layout)
    source = make_device(layout, size["source"], layers)
    switch = make_device(layout, size["switch"], layers)

    # Where the switches meet the source's gate pad, keep the smaller of a raised and a shifted tile
    raised = draw_tile(layout, layers, source, switch, "raise")
    shifted = draw_tile(layout, layers, source, switch, "shift")
    keep, drop = sorted((raised, shifted), key=lambda t: (t.area_um2, t is shifted))
    layout.delete_cell(drop.cell.cell_index())
    keep.cell.name = CELL
    return keep


def draw_tile(layout, layers, source, switch, clearing):
    cell = layout.create_cell(f"{CELL}_{clearing}")
    drawing = Drawing(cell, layers)

    # Place the source with its diffusion from the origin
    cell.insert(db.CellInstArray(source.cell.cell_index(), db.Trans()))
    columns = source.columns
    sources, drains = columns[0::2], columns[1::2]
    height = source.activ.top
    pad_bottom = height + GATE_GAP
    pad_top = pad_bottom + PAD

    # Join the source columns below the diffusion
    bar_top = source.activ.bottom - METAL1_SPACE
    fixed = [("metal1", box(c.left, bar_top - BAR, c.right, c.bottom)) for c in sources]

    # Size the gap between the switches, which are mirror images about the pair's middle
    local = switch_straps(switch)
    width = switch.activ.width()
    reach = width - local.gate.x
    gap = max(ACTIV_SPACE, STRAP_PITCH - 2 * reach, POLY_SPACE - 2 * (reach - PAD_HALF),
              METAL1_SPACE - 2 * (reach - METAL_PAD_HALF))
    gap += (-gap) % 10
    offset = gap // 2 + width - local.drain.x

    # Join the source gates just above the diffusion and contact them one strap pitch before the tail
    # pin, left of the drains. The contact goes where it puts the pair's middle over the source's
    # middle, as far as the first drain allows: the select and select_bar pads at the top of a tile
    # then face the same source fingers in the tile above, and couple equally to its gate line.
    wanted = source.activ.center().x - STRAP_PITCH - offset
    gate_x = min(wanted - wanted % 5, drains[0].left - METAL1_SPACE - METAL_PAD_HALF)
    gate_x -= gate_x % 5
    strap_bottom = height + POLY_TO_ACTIV
    strap_top = strap_bottom + GATE_STRAP
    fixed.append(("poly", box(min(source.fingers[0].left, gate_x - PAD_HALF), strap_bottom,
                              max(source.fingers[-1].right, gate_x + PAD_HALF), strap_top)))
    fixed.append(("poly", box(gate_x - PAD_HALF, pad_bottom, gate_x + PAD_HALF, pad_top)))
    level = pad_bottom + PAD_HALF
    fixed.append(("cont", box(gate_x - CONT_HALF, level - CONT_HALF, gate_x + CONT_HALF, level + CONT_HALF)))
    gate_pad = box(gate_x - METAL_PAD_HALF, pad_bottom, gate_x + METAL_PAD_HALF, pad_top)
    fixed.append(("metal1", gate_pad))
    for name, shape in fixed:
        drawing.add(name, shape)
    pins = {"gate": db.Point(gate_x, level)}
    below = part_regions(layers, [(source.cell, db.Trans())], [(name, shape, db.Trans()) for name, shape in fixed])

    # Mirror the dump switch about the pair's middle, so both switches carry the same straps
    middle = gate_x + STRAP_PITCH + offset
    middle += (-middle) % 5

    # Stand the switches one poly space above the source's gate strap. Where they or the bridge that
    # joins x below them meet the gate pad, raise them or shift them right.
    rise = strap_top + POLY_SPACE - min(f.bottom for f in switch.fingers)
    for _ in range(STEPS_MAX):
        tail_trans = db.Trans(middle - gap // 2 - width, rise)
        dump_trans = db.Trans(db.Trans.M90, middle + gap // 2 + width, rise)
        switch_bottom = rise + switch.activ.bottom
        bridge = bridge_box(local, (tail_trans, dump_trans), drains, switch_bottom)
        near = bridge.enlarged(METAL1_SPACE - 1, METAL1_SPACE - 1).overlaps(gate_pad)
        above = part_regions(layers, [(switch.cell, t) for t in (tail_trans, dump_trans)],
                             [(name, shape, t) for t in (tail_trans, dump_trans) for name, shape in local.shapes])
        if not parts_clash(below, above, SWITCH_TO_SOURCE) and not near:
            break
        if clearing == "raise":
            rise += 10
        else:
            middle += 10
    else:
        raise CellError(f"the switches found no place clear of the source in {STEPS_MAX} steps")

    drawing.add("metal1", bridge)
    for column in drains:
        drawing.add("metal1", box(column.left, column.top, column.right, bridge.top))

    # Draw both switches and run their x columns down to the bridge
    for trans, drain, gate in ((tail_trans, "tail", "select"), (dump_trans, "dump", "select_bar")):
        cell.insert(db.CellInstArray(switch.cell.cell_index(), trans))
        for name, shape in local.shapes:
            drawing.add(name, shape, trans)
        for column in local.down:
            foot = trans.inverted() * db.Point(0, bridge.bottom)
            drawing.add("metal1", box(column.left, foot.y, column.right, column.bottom), trans)
        pins[drain] = trans * local.drain
        pins[gate] = trans * local.gate

    # Put the source pin and the tie after the dump pin
    source_x = pins["dump"].x + STRAP_PITCH
    bar_left = sources[0].left
    bar_right = max(sources[-1].right, source_x + STRAP_CAP)
    drawing.add("metal1", box(bar_left, bar_top - BAR, bar_right, bar_top))
    if source_x - STRAP_CAP < bar_left:
        raise CellError("the source pin falls left of the source bar")
    pins["source"] = db.Point(source_x, bar_top - BAR // 2)
    switches_right = max(b.right for b in (switch.activ.transformed(tail_trans), switch.activ.transformed(dump_trans)))
    tie_x = max(source_x + STRAP_PITCH, switches_right + TIE_TO_NPLUS)
    tie_y = switch_bottom + switch.activ.height() // 2
    tie_y -= tie_y % 10
    rest = joint_regions(layout, cell, layers)
    for _ in range(STEPS_MAX):
        tie = tie_shapes(tie_x, tie_y)
        if not parts_clash({name: db.Region(shape) for name, shape in tie.items()}, rest, TIE_TO_REST):
            break
        tie_y += 10
    else:
        raise CellError(f"the substrate tie found no place clear of the devices in {STEPS_MAX} steps")
    for name, shape in tie.items():
        drawing.add(name, shape)
    pins["bulk"] = db.Point(tie_x, tie_y)

    # Frame the tile: every strap keeps a Metal2 half space inside the row band
    first = min(p.x for p in pins.values())
    last = max(p.x for p in pins.values())
    low = min(p.y for p in pins.values()) - STRAP_CAP - STRAP_SPACE // 2
    high = max(p.y for p in pins.values()) + STRAP_CAP + STRAP_SPACE // 2
    shift = db.Trans(STRAP_MARGIN - first, -low)
    cell.transform(shift)
    pins = {name: shift * pins[name] for name in PINS}

    # Step the pitch up until abutted neighbours keep every spacing
    regions = joint_regions(layout, cell, layers)
    pitch_x = last - first + STRAP_PITCH
    pitch_y = high - low
    pitch_x += (-pitch_x) % 10
    pitch_y += (-pitch_y) % 10
    while neighbour_clash(regions, pitch_x, 0):
        pitch_x += 10
    while neighbour_clash(regions, 0, pitch_y):
        pitch_y += 10
    while neighbour_clash(regions, pitch_x, pitch_y) or neighbour_clash(regions, pitch_x, -pitch_y):
        pitch_x += 10
    check_pins(pins, pitch_x, pitch_y)
    return Template(cell, pitch_x, pitch_y, pins)


def tie_shapes(x, y):
    return {
        "activ": box(x - TIE_ACTIV_HALF, y - TIE_ACTIV_HALF, x + TIE_ACTIV_HALF, y + TIE_ACTIV_HALF),
        "psd": box(x - TIE_PSD_HALF, y - TIE_PSD_HALF, x + TIE_PSD_HALF, y + TIE_PSD_HALF),
        "cont": box(x - CONT_HALF, y - CONT_HALF, x + CONT_HALF, y + CONT_HALF),
        "metal1": box(x - TIE_METAL_HALF_X, y - TIE_METAL_HALF_Y, x + TIE_METAL_HALF_X, y + TIE_METAL_HALF_Y),
    }


def check_pins(pins, width, height):
    xs = sorted(p.x for p in pins.values())
    gaps = [b - a for a, b in zip(xs, xs[1:])] + [xs[0] + width - xs[-1]]
    if min(gaps) < STRAP_PITCH:
        raise CellError(f"pins only {min(gaps)} nm apart, under the {STRAP_PITCH} nm strap pitch")
    for name, point in pins.items():
        if not STRAP_CAP + STRAP_SPACE // 2 <= point.y <= height - STRAP_CAP - STRAP_SPACE // 2:
            raise CellError(f"pin {name} at y = {point.y} nm leaves its strap outside the row band")


def read_sizes(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CellError(f"cannot read sizes from {path}: {error}") from None
    return data.get("sizes", data) if isinstance(data, dict) else data


def build(sizes_path, out):
    sizes = read_sizes(sizes_path) if sizes_path else PLACEHOLDER
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    template = make(layout, sizes)

    # Mark the pitch and write the stream
    template.cell.shapes(layout.layer(*kit.PR_BOUNDARY)).insert(db.Box(0, 0, template.width, template.height))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(out)
    print(f"{CELL}: wrote {out}, pitch {template.width / 1000:.2f} x {template.height / 1000:.2f} um = "
          f"{template.area_um2:.2f} um2")
    for name in PINS:
        point = template.pins[name]
        print(f"{CELL}: pin {name} at {point.x / 1000:.3f} {point.y / 1000:.3f}")


if __name__ == "__main__":
    arguments = globals()
    try:
        build(arguments.get("sizes"), arguments.get("out", f"build/gds/{CELL}.gds"))
    except CellError as error:
        print(f"{CELL}: error: {error}", file=sys.stderr)
        sys.exit(1)
