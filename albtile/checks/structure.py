"""Guard-ring and dummy check for HBT rows."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from albtile import kit

TERMINALS = ("collector", "base", "emitter")
METAL_STACK = (
    ("metal1", kit.METAL1), ("via1", kit.VIA1), ("metal2", kit.METAL2), ("via2", kit.VIA2),
    ("metal3", kit.METAL3), ("via3", kit.VIA3), ("metal4", kit.METAL4), ("via4", kit.VIA4),
    ("metal5", kit.METAL5), ("topvia1", kit.TOPVIA1), ("topmetal1", kit.TOPMETAL1),
    ("topvia2", kit.TOPVIA2), ("topmetal2", kit.TOPMETAL2),
)
BASE_LAYERS = (
    ("activ", kit.ACTIV), ("activ_mask", kit.ACTIV_MASK), ("psd", kit.PSD), ("nwell", kit.NWELL),
    ("nsd_block", kit.NSD_BLOCK), ("trans", kit.TRANS), ("emwind", kit.EMWIND), ("cont", kit.CONT),
)
ROW_ENDS = {"horizontal": ("left", "right"), "vertical": ("bottom", "top")}
SIDES = ("left", "right", "bottom", "top")


class CellFailure(Exception):
    pass


@dataclass
class Hbt:
    region: db.Region
    box: db.Box
    nets: dict = field(default_factory=lambda: {name: set() for name in TERMINALS})


@dataclass
class Ring:
    kind: str
    region: db.Region
    problems: list


def say(cell, text):
    print(f"structure: {cell}: {text}", flush=True)


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise CellFailure(f"cannot read {path}: no such file")
    if path.stat().st_size == 0:
        raise CellFailure(f"cannot read {path}: the file is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = (str(error).splitlines() or ["unknown error"])[0].removesuffix(" in Layout.read")
        reason = reason.removesuffix(f": {path}")
        raise CellFailure(f"cannot read {path}: {reason}") from None
    return layout


def flat_layers(layout, cell):
    shapes = {}
    for name, (number, datatype) in BASE_LAYERS + METAL_STACK:
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        shapes[name] = region.merged()
    return shapes


def find_hbts(shapes):
    return [Hbt(db.Region(polygon), polygon.bbox())
            for polygon in shapes["trans"].interacting(shapes["emwind"]).each()]


def split_rows(hbts, across, along):
    """Group the HBTs into rows that each share a line, or return None."""
    ordered = sorted(hbts, key=lambda hbt: across(hbt.box)[0])
    rows = []
    for hbt in ordered:
        if rows and across(hbt.box)[0] < max(across(other.box)[1] for other in rows[-1]):
            rows[-1].append(hbt)
        else:
            rows.append([hbt])
    for row in rows:
        if max(across(hbt.box)[0] for hbt in row) >= min(across(hbt.box)[1] for hbt in row):
            return None
        row.sort(key=lambda hbt: sum(along(hbt.box)))
        if any(along(a.box)[1] > along(b.box)[0] for a, b in zip(row, row[1:])):
            return None
    return rows


def arrange_rows(hbts, dbu):
    """Return the orientation and the rows of HBTs, each ordered along itself, or None and a reason."""
    horizontal = split_rows(hbts, lambda box: (box.bottom, box.top), lambda box: (box.left, box.right))
    vertical = split_rows(hbts, lambda box: (box.left, box.right), lambda box: (box.bottom, box.top))
    candidates = [(name, rows) for name, rows in (("horizontal", horizontal), ("vertical", vertical)) if rows]
    if not candidates:
        return None, f"the {len(hbts)} HBTs share no horizontal or vertical line"

    # Take the orientation with the fewest rows, then refuse rows too short for two dummies and a device
    orientation, rows = min(candidates, key=lambda candidate: len(candidate[1]))
    for row in rows:
        if len(row) < 3:
            across = "y" if orientation == "horizontal" else "x"
            spot = getattr(row[0].box.center(), across) * dbu
            return None, f"the {orientation} row at {across} = {spot:.3f} um holds {len(row)}, fewer than three HBTs"
    return orientation, rows


def tap_diffusion(shapes):
    activ, psd, nwell = shapes["activ"], shapes["psd"], shapes["nwell"]
    return {"ptap": ((activ & psd) - nwell).merged(), "ntap": ((activ & nwell) - psd).merged()}


def row_box(hbts):
    box = db.Box()
    for hbt in hbts:
        box += hbt.box
    return box


def side_problems(polygon, hbts, shapes):
    # Take each side as the ring band beyond every HBT's hole, corners left out. Where the HBTs' own substrate
    # rings share walls with the guard ring, a slit through a band is bridged by a wall, so each band must be
    # one piece as well.
    loop = db.Region(polygon)
    outer = polygon.bbox()
    row = row_box(hbts)
    holes = [db.Polygon(list(polygon.each_point_hole(n))).bbox() for n in range(polygon.holes())]
    holes = [hole for hole in holes if any(hole.contains(hbt.box.center()) for hbt in hbts)]
    bands = {
        "left": db.Box(outer.left, row.bottom, min(hole.left for hole in holes), row.top),
        "right": db.Box(max(hole.right for hole in holes), row.bottom, outer.right, row.top),
        "bottom": db.Box(row.left, outer.bottom, row.right, min(hole.bottom for hole in holes)),
        "top": db.Box(row.left, max(hole.top for hole in holes), row.right, outer.top),
    }

    # Find contacts on the ring diffusion and under Metal1
    metal1 = shapes["metal1"]
    on_loop = shapes["cont"].inside(loop)
    covered = on_loop.inside(metal1)
    problems = []
    for side in SIDES:
        band = db.Region(bands[side])
        if (loop & band).merged().count() > 1:
            problems.append(f"a break along the {side} side")
        elif on_loop.overlapping(band).is_empty():
            problems.append(f"no contacts along the {side} side")
        elif (metal1 & loop & band).is_empty():
            problems.append(f"no Metal1 along the {side} side")
        elif covered.overlapping(band).is_empty():
            problems.append(f"no contact under Metal1 along the {side} side")
    return problems


def find_ring(taps, hbts, shapes):
    """Return the best tap loop around the row and the most HBTs any loop holds."""
    rings = []
    most = 0
    for kind, tap in taps.items():
        for polygon in tap.each():
            # Count the HBTs inside the loop's outer edge and clear of its diffusion.
            # The outer edge rather than one hole, so device rings merged into the guard ring still count.
            loop = db.Region(polygon)
            solid = db.Region(db.Polygon(list(polygon.each_point_hull())))
            held = sum(1 for hbt in hbts
                       if not hbt.region.inside(solid).is_empty() and hbt.region.overlapping(loop).is_empty())
            most = max(most, held)
            if held == len(hbts):
                rings.append(Ring(kind, loop, side_problems(polygon, hbts, shapes)))
    rings.sort(key=lambda ring: len(ring.problems))
    return (rings[0] if rings else None), most


def trace_terminals(cell_name, layout, shapes, hbts, tap, ring):
    """Fill each HBT's terminal nets and return the nets that reach the ring."""
    # Derive the terminals as the kit's LVS does for npn13G2: the emitter is EmWind under Metal1, the base
    # nSD.block outside Activ.mask, the collector the Activ clear of both, each within TRANS
    trans, emwind = shapes["trans"], shapes["emwind"]
    conductors = {
        "emitter": emwind & trans,
        "base": (shapes["nsd_block"] & trans) - shapes["activ_mask"] - emwind,
        "collector": (shapes["activ"] & trans).not_overlapping(emwind + shapes["activ_mask"] + shapes["nsd_block"]),
        "tap": tap,
        "cont": shapes["cont"],
    }
    conductors.update((name, shapes[name]) for name, _ in METAL_STACK)

    # Register the conductors and join them
    l2n = db.LayoutToNetlist(cell_name, layout.dbu)
    for name, region in conductors.items():
        l2n.register(region, name)
        l2n.connect(region)
    for lower, upper in (("emitter", "metal1"), ("base", "cont"), ("collector", "cont"), ("tap", "cont"),
                         ("cont", "metal1")):
        l2n.connect(conductors[lower], conductors[upper])
    for (lower, _), (upper, _) in zip(METAL_STACK, METAL_STACK[1:]):
        l2n.connect(conductors[lower], conductors[upper])
    l2n.extract_netlist()

    # Sort each net's terminal shapes to their HBTs
    ring_nets = set()
    for net in l2n.netlist().top_circuit().each_net():
        if not l2n.shapes_of_net(net, conductors["tap"], True).interacting(ring).is_empty():
            ring_nets.add(net.cluster_id)
        for terminal in TERMINALS:
            pieces = l2n.shapes_of_net(net, conductors[terminal], True)
            if pieces.is_empty():
                continue
            for hbt in hbts:
                if not pieces.interacting(hbt.region).is_empty():
                    hbt.nets[terminal].add(net.cluster_id)
    return ring_nets


def dummy_problem(hbt, ring_nets):
    missing = [terminal for terminal in TERMINALS if not hbt.nets[terminal]]
    if missing:
        return f"no {' or '.join(missing)} terminal"
    nets = set().union(*hbt.nets.values())
    if len(nets) > 1:
        groups = {}
        for terminal in TERMINALS:
            groups.setdefault(frozenset(hbt.nets[terminal]), []).append(terminal)
        tied = [" and ".join(group) for group in groups.values() if len(group) > 1]
        apart = [" and ".join(group) for group in groups.values() if len(group) == 1]
        detail = f" ({apart[0]} apart from {tied[0]})" if tied and apart else ""
        return f"collector, base and emitter on {len(nets)} nets{detail}"
    if not nets & ring_nets:
        return "its tied terminals off the guard ring"
    return None


def judge(layout, cell_name):
    """Print progress and findings for one cell and return whether it passes."""
    cell = layout.cell(cell_name)
    if cell is None:
        raise CellFailure("no such cell in the GDS")

    # Find the HBTs by TRANS holding an emitter window
    shapes = flat_layers(layout, cell)
    hbts = find_hbts(shapes)
    if len(hbts) < 3:
        raise CellFailure(f"{len(hbts)} HBTs found, fewer than three, no pair to judge")

    # Order the HBTs along their rows
    orientation, rows = arrange_rows(hbts, layout.dbu)
    if orientation is None:
        raise CellFailure(f"HBTs not in rows: {rows}")
    axis, across = ("x", "y") if orientation == "horizontal" else ("y", "x")
    if len(rows) == 1:
        say(cell_name, f"{len(hbts)} HBTs in a {orientation} row")
    else:
        counts = " and ".join(str(len(row)) for row in rows)
        say(cell_name, f"{len(hbts)} HBTs in {len(rows)} {orientation} rows of {counts}")
    findings = []

    # Look for a closed tap loop around all rows
    taps = tap_diffusion(shapes)
    ring, most = find_ring(taps, hbts, shapes)
    if ring is None:
        findings.append(f"no closed guard ring around the HBTs: no tap diffusion loop holds all {len(hbts)} "
                        f"HBTs, the best holds {most}")
    elif ring.problems:
        findings.append(f"no closed guard ring around the HBTs: the {ring.kind} ring has "
                        + ", ".join(ring.problems))
    else:
        say(cell_name, f"{ring.kind} ring closed around all {len(hbts)} HBTs, contacted under Metal1 on every side")

    # Trace each HBT's terminals, against the whole tap diffusion when no ring was found
    tap = taps["ptap"] + taps["ntap"]
    ring_nets = trace_terminals(cell_name, layout, shapes, hbts, tap, ring.region if ring else tap)
    problems = {id(hbt): dummy_problem(hbt, ring_nets) for hbt in hbts}

    # Report each HBT, then judge the ends of every row
    for row in rows:
        spot = getattr(row[0].box.center(), across) * layout.dbu
        prefix = "" if len(rows) == 1 else f"row at {across} = {spot:.3f} um, "
        for number, hbt in enumerate(row, 1):
            problem = problems[id(hbt)]
            role = "dummy" if problem is None else f"not a dummy, {problem}"
            position = getattr(hbt.box.center(), axis) * layout.dbu
            say(cell_name, f"{prefix}HBT {number} at {axis} = {position:.3f} um: {role}")
        for end, hbt in zip(ROW_ENDS[orientation], (row[0], row[-1])):
            problem = problems[id(hbt)]
            if problem is not None:
                place = f"the {end} row end" if len(rows) == 1 else f"the {end} end of the row at {across} = {spot:.3f} um"
                position = getattr(hbt.box.center(), axis) * layout.dbu
                findings.append(f"no dummy at {place}: HBT at {axis} = {position:.3f} um has {problem}")

    # Print the findings
    for finding in findings:
        say(cell_name, finding)
    return not findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m albtile.checks.structure",
                                     description="Check the guard ring and end dummies of HBT row cells.")
    parser.add_argument("gds", help="GDS file to read")
    parser.add_argument("--cell", action="append", required=True, help="cell holding HBT rows (repeatable)")
    arguments = parser.parse_args(argv)

    print(f"structure: reading {arguments.gds}", flush=True)
    try:
        layout, unreadable = read_layout(arguments.gds), None
    except CellFailure as failure:
        layout, unreadable = None, failure

    # Judge each named cell
    failed = 0
    for cell_name in arguments.cell:
        try:
            if unreadable:
                raise unreadable
            passed = judge(layout, cell_name)
        except CellFailure as failure:
            say(cell_name, str(failure))
            passed = False
        except RuntimeError as error:
            say(cell_name, f"check stopped by a klayout error: {error}")
            passed = False
        if passed:
            say(cell_name, "pass")
        else:
            failed += 1
    print(f"structure: {len(arguments.cell) - failed} of {len(arguments.cell)} cells pass", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
