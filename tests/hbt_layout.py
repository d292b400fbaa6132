"""Risers and tracks of a drawn HBT row cell."""

import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from albtile import kit
from albtile.layout import spice
from albtile.primitives import hbt_rows


ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "albtile" / "primitives" / "hbt_pair.py"
TEXT_OF = {kit.METAL1: kit.METAL1_TEXT, kit.METAL2: kit.METAL2_TEXT, kit.METAL3: kit.METAL3_TEXT}


@dataclass
class Riser:
    device: str
    phase: int
    row: int
    net: str
    track: int
    length: int


def generate(netlist, out, cell=None):
    klayout = shutil.which(os.environ.get("KLAYOUT", "klayout"))
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '')}/ihp-sg13g2/libs.tech/klayout")
    command = [klayout, "-zz", "-r", str(SCRIPT), "-rd", f"netlist={netlist}", "-rd", f"out={out}"]
    if cell:
        command += ["-rd", f"cell={cell}"]
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    return result


def read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def shapes(layout, cell, number, recursive=True):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index) if recursive else cell.shapes(index))


def texts(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return {}
    return {s.text.string: s.text.trans.disp for s in cell.shapes(index).each() if s.is_text()}


def check_labels(layout, cell, ports):
    """Each port's label sits on one piece of its metal."""
    for port, metal in ports.items():
        spots = texts(layout, cell, TEXT_OF[metal])
        assert port in spots, f"no {port} label"
        drawn = shapes(layout, cell, metal).merged()
        assert drawn.interacting(db.Region(db.Box(spots[port], spots[port]).enlarged(1, 1))).count() == 1, port
        print(f"{port} labelled at {spots[port]}")


def check_boundary(layout, cell):
    """One boundary box holds every other layer."""
    boundary = shapes(layout, cell, kit.PR_BOUNDARY, recursive=False)
    assert boundary.count() == 1
    others = db.Box()
    for index in layout.layer_indexes():
        if (layout.get_info(index).layer, layout.get_info(index).datatype) != kit.PR_BOUNDARY:
            others += cell.bbox_per_layer(index)
    print("boundary", boundary.bbox(), "drawing", others)
    assert boundary.bbox().contains(others.p1) and boundary.bbox().contains(others.p2)


def read_plan(netlist, cell):
    ports, devices = spice.read(netlist, cell, bipolar=True)
    return hbt_rows.arrange(devices, hbt_rows.KINDS[cell], ports)


def boxes(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return []
    return [shape.bbox() for shape in cell.shapes(index).each()]


def measure(gds, netlist, cell_name):
    """Every riser of the drawn cell, found from its vias, with the net of the track it lands on."""
    plan = read_plan(netlist, cell_name)
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    trans = layout.find_layer(*kit.TRANS)

    # Find each device by its TRANS box and give it the plan's place
    places = []
    for instance in cell.each_inst():
        if instance.cell.name.startswith("npn13G2"):
            places.append((instance.cell.bbox_per_layer(trans).transformed(instance.trans), instance.trans.is_mirror()))
    rows = sorted({box.center().y for box, _ in places}, reverse=True)
    assert len(rows) == len(plan.rows), f"{len(rows)} drawn rows, {len(plan.rows)} planned"
    slots = {}
    for number, y in enumerate(rows):
        row = sorted((place for place in places if place[0].center().y == y), key=lambda place: place[0].left)
        assert len(row) == len(plan.rows[number])
        for (box, mirrored), slot in zip(row, plan.rows[number]):
            slots[(box.left, box.bottom)] = (box, mirrored, number, slot)

    # Follow each Metal2 strap from its Via1 on a bar to its Via2 on a track
    via1s = boxes(layout, cell, kit.VIA1)
    via2s = boxes(layout, cell, kit.VIA2)
    tracks = sorted({box.center().y for box in boxes(layout, cell, kit.METAL3)})
    risers = []
    for strap in boxes(layout, cell, kit.METAL2):
        starts = [via for via in via1s if strap.contains(via.center())]
        ends = sorted({via.center().y for via in via2s if strap.contains(via.center())})
        owners = [place for place in slots.values() if starts and place[0].contains(starts[0].center())]
        if len(starts) != 1 or len(owners) != 1:
            continue
        box, mirrored, number, slot = owners[0]
        assert len(ends) == 1, f"riser at {strap} reaches {len(ends)} tracks"
        upward = starts[0].center().y > box.center().y
        phase = plan.phases[slot.phase]
        net = phase.collector if upward != mirrored else phase.base
        y = ends[0]
        risers.append(Riser(slot.device.name, slot.phase, number, net, tracks.index(y), abs(y - starts[0].center().y)))
    return plan, risers, tracks


def track_nets(risers):
    """The one net of every track that risers land on."""
    nets = {}
    for riser in risers:
        nets.setdefault(riser.track, set()).add(riser.net)
    assert all(len(names) == 1 for names in nets.values()), nets
    return {track: names.pop() for track, names in sorted(nets.items())}


def totals(risers):
    """Riser length summed over each phase, in nm."""
    summed = {}
    for riser in risers:
        summed[riser.phase] = summed.get(riser.phase, 0) + riser.length
    return summed


def check_alternation(plan, risers):
    """Along every row, each net's risers land on its two tracks in turn."""
    for number, row in enumerate(plan.rows):
        names = [slot.device.name for slot in row]
        landed = sorted((riser for riser in risers if riser.row == number), key=lambda riser: names.index(riser.device))
        for net in {riser.net for riser in landed}:
            sequence = [riser.track for riser in landed if riser.net == net]
            print(f"row {number + 1}, {net}: tracks {sequence}")
            assert len(set(sequence)) == 2
            assert all(a != b for a, b in zip(sequence, sequence[1:]))
