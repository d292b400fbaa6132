"""Array tiler."""

import json
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import klayout.db as db

from albtile import kit
from albtile.layout.geometry import box, via_box
from albtile.primitives import current_cell, guard_ring

UNITS = {current_cell.CELL: ("tail", "dump", "gate", "select", "select_bar", "source")}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")

# Terminals whose nets must stay still, and the complementary pairs that switch. The other
# terminals and the substrate are held by low-impedance nodes and serve as shields.
SENSITIVE = {current_cell.CELL: ("gate",)}
PAIRS = {current_cell.CELL: (("select", "select_bar"),)}

# Design rules in nm
TRACK_DEFAULT = 200
TRACK_MIN = 200
TRACK_MAX = 10000
SPACE = 210
WIDE_SPACE = 240
WIDE = 390
STRAP_HALF = kit.STRAP // 2
STRAP_CAP = kit.VIA_PAD
STRAP_LENGTH = 720
BAND_MARGIN = 250
EDGE_MARGIN = 120
VIA_PITCH = 410
VIA_ENCLOSURE = 50
VIA_ROWS_MAX = 3
RING_CLEARANCE = 400
RING_WIDTH = 400
METAL_AREA = 144000
BUS_WIDE = 10000
BUS_WIDE_SPACE = 600
TOP_WIDTH = 1640
TOP_SPACE = 1640
TOP_VIA = 420
TOP_VIA_PITCH = 840
TOP_VIA_IN_METAL5 = 100
TOP_VIA_IN_TOP = 420
TOP_VIAS_ACROSS = 3

# Bus sizing: a labelled bus takes the plan's unit current from every active tile of its net, on the
# TopMetal1 sheet of the kit's typical extraction, and drops 1 mV from its label to its ends
BUS_SHEET_MOHM = 18
BUS_DROP_UV = 1000


class PlanError(Exception):
    pass


@dataclass
class Work:
    tiles: int = 0
    straps: int = 0
    via1: int = 0
    via2: int = 0
    tracks: int = 0
    columns: int = 0
    mesh: int = 0
    via3: int = 0
    via4: int = 0
    buses: int = 0
    pads: int = 0
    top_vias: int = 0

    def line(self):
        return (f"{self.tiles} tiles, {self.straps} straps, {self.via1} Via1, {self.via2} Via2, "
                f"{self.tracks} tracks, {self.columns} columns, {self.mesh} mesh straps, {self.via3} Via3, "
                f"{self.via4} Via4, {self.buses} buses, {self.pads} Metal5 pads, {self.top_vias} TopVia1")


@dataclass
class Bus:
    net: str
    side: str
    bottom: int
    top: int
    labelled: bool

    @property
    def layer(self):
        return "topmetal1" if self.labelled else "metal5"


@dataclass
class Roles:
    sensitive: set
    quiet: set
    switched: set
    partner: dict


@dataclass
class Row:
    symbols: list
    bottom: int = 0
    height: int = 0
    tracks: dict = field(default_factory=dict)
    reach: dict = field(default_factory=dict)


def say(name, text):
    print(f"{name}: {text}", flush=True)


def nm(um, what):
    if isinstance(um, bool) or not isinstance(um, (int, float)) or not um > 0:
        raise PlanError(f"{what} is {um!r}, not a positive number of um")
    return int(round(um * 100)) * 10


def read_plan(path):
    """Read and check a plan; refuse anything that cannot be drawn as written."""
    try:
        plan = json.loads(Path(path).read_text())
    except OSError as error:
        raise PlanError(f"cannot read the plan {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise PlanError(f"the plan {path} is not JSON: {error}") from None
    if not isinstance(plan, dict):
        raise PlanError(f"the plan {path} is not a JSON object")
    missing = [key for key in ("name", "unit", "terminals", "substrate", "ports", "sizes", "legend", "grid", "unit_ua")
               if key not in plan]
    if missing:
        raise PlanError(f"the plan has no {', '.join(missing)}")

    # Names, unit and terminals
    name, unit, substrate = plan["name"], plan["unit"], plan["substrate"]
    for key, value in (("name", name), ("substrate", substrate)):
        if not isinstance(value, str) or not NAME.match(value):
            raise PlanError(f"{key} is {value!r}, not a name")
    if unit not in UNITS:
        raise PlanError(f"unit {unit!r} is not one of {', '.join(UNITS)}")
    terminals = plan["terminals"]
    if not isinstance(terminals, list) or sorted(terminals) != sorted(UNITS[unit]):
        raise PlanError(f"terminals are {terminals!r}; {unit} has {' '.join(UNITS[unit])}")
    ports = plan["ports"]
    if not isinstance(ports, list) or not ports or not all(isinstance(p, str) and NAME.match(p) for p in ports):
        raise PlanError(f"ports are {ports!r}, not a list of names")
    if len(set(ports)) != len(ports):
        raise PlanError(f"ports repeat a name: {' '.join(ports)}")
    unit_ua = plan["unit_ua"]
    if isinstance(unit_ua, bool) or not isinstance(unit_ua, (int, float)) or not unit_ua > 0:
        raise PlanError(f"unit_ua is {unit_ua!r}, not a positive current in uA")

    # Legend
    legend = plan["legend"]
    if not isinstance(legend, dict) or not legend:
        raise PlanError("the legend is not a mapping of symbols")
    for symbol, entry in legend.items():
        if not isinstance(entry, dict) or not isinstance(entry.get("nets"), dict):
            raise PlanError(f"legend symbol {symbol!r} has no nets")
        nets = entry["nets"]
        if sorted(nets) != sorted(terminals):
            raise PlanError(f"legend symbol {symbol!r} names {' '.join(sorted(nets))}, not {' '.join(terminals)}")
        bad = [f"{t}={n!r}" for t, n in nets.items() if not isinstance(n, str) or not NAME.match(n)]
        if bad:
            raise PlanError(f"legend symbol {symbol!r} has nets that are not names: {' '.join(bad)}")
        if not isinstance(entry.get("dummy", False), bool):
            raise PlanError(f"legend symbol {symbol!r} has dummy {entry['dummy']!r}, not true or false")

    # Grid
    grid = plan["grid"]
    if not isinstance(grid, list) or not grid or not all(isinstance(row, list) and row for row in grid):
        raise PlanError("the grid is not a list of tile rows")
    for number, row in enumerate(grid, 1):
        if len(row) != len(grid[0]):
            raise PlanError(f"ragged grid: row {number} has {len(row)} tiles, row 1 has {len(grid[0])}")
        for column, symbol in enumerate(row, 1):
            if not isinstance(symbol, str) or symbol not in legend:
                raise PlanError(f"unknown symbol {symbol!r} in row {number}, column {column}")

    # Track widths
    tracks = plan.get("tracks", {})
    if not isinstance(tracks, dict):
        raise PlanError("tracks is not a mapping of nets to widths in um")
    widths = {net: nm(width, f"track width of {net}") for net, width in tracks.items()}
    thin = [net for net, width in widths.items() if width < TRACK_MIN]
    if thin:
        raise PlanError(f"tracks under the {TRACK_MIN / 1000:g} um Metal3 width: {' '.join(thin)}")
    wide = [net for net, width in widths.items() if width > TRACK_MAX]
    if wide:
        raise PlanError(f"tracks over {TRACK_MAX / 1000:g} um, wider than the tiler spaces: {' '.join(wide)}")

    # Ports must reach a placed tile
    placed = {symbol for row in grid for symbol in row}
    used = {net for symbol in placed for net in legend[symbol]["nets"].values()} | {substrate}
    stray = [port for port in ports if port not in used]
    if stray:
        raise PlanError(f"ports reach no placed tile: {' '.join(stray)}")

    # Strapped nets
    straps = plan.get("straps", [])
    if not isinstance(straps, list) or not all(isinstance(net, str) for net in straps):
        raise PlanError(f"straps are {straps!r}, not a list of nets")
    if len(set(straps)) != len(straps):
        raise PlanError(f"straps repeat a net: {' '.join(straps)}")
    unported = [net for net in straps if net not in ports]
    if unported:
        raise PlanError(f"straps on nets that are not ports: {' '.join(unported)}")
    try:
        current_cell.checked_sizes(plan["sizes"])
    except current_cell.CellError as error:
        raise PlanError(f"sizes: {error}") from None
    return {**plan, "widths": widths, "straps": straps}


def top_via_array(shapes, centre_x, centre_y, width, height):
    """Fill the crossing of a Metal5 pad and a TopMetal1 bus with TopVia1 cuts; return how many."""
    def count(span, enclosure):
        return max(1, min(TOP_VIAS_ACROSS, (span - 2 * enclosure - TOP_VIA) // TOP_VIA_PITCH + 1))
    nx = count(width, TOP_VIA_IN_METAL5)
    ny = count(height, TOP_VIA_IN_TOP)
    half = TOP_VIA // 2
    for i in range(nx):
        for j in range(ny):
            x = centre_x + (2 * i - nx + 1) * TOP_VIA_PITCH // 2
            y = centre_y + (2 * j - ny + 1) * TOP_VIA_PITCH // 2
            shapes.insert(box(x - half, y - half, x + half, y + half))
    return nx * ny


def via_array(shapes, centre_x, centre_y, width, height, rows_max=VIA_ROWS_MAX):
    """Fill the crossing of two wires with cuts; return how many.

    Rows beyond three are allowed because the array stays at most three cuts wide, which keeps it
    clear of the wider cut space of larger arrays."""
    def count(span, limit):
        return max(1, min(limit, (span - 2 * VIA_ENCLOSURE - kit.VIA) // VIA_PITCH + 1))
    nx, ny = count(width, VIA_ROWS_MAX), count(height, rows_max)
    for i in range(nx):
        for j in range(ny):
            shapes.insert(via_box(centre_x + (2 * i - nx + 1) * VIA_PITCH // 2, centre_y + (2 * j - ny + 1) * VIA_PITCH // 2))
    return nx * ny


def mesh_layout(pitch, count):
    """Return the strap width and the strap centres from a tile column's left edge."""
    step = pitch // count
    step -= step % 10
    width = step - WIDE_SPACE
    width -= width % 20
    if width <= WIDE:
        width = min(WIDE, step - SPACE)
        width -= width % 20
    if width < TRACK_MIN:
        raise PlanError(f"{count} straps of at least {TRACK_MIN / 1000:g} um do not fit the "
                        f"{pitch / 1000:.2f} um tile pitch")
    first = (pitch - count * step) // 2 + step // 2
    return width, [first + k * step for k in range(count)]


def bus_sides(straps, substrate, order):
    """Return the buses of each side as (net, labelled), nearest the array first.

    The strapped nets take the top and the bottom in turn. The substrate has a bus on both sides,
    nearest the ring, and is labelled on the bottom one, away from the first net's bus. A row far
    from one feed is then near the other, so the substrate's rise and that net's drop add up to
    about the same in every row."""
    sides = {"top": [], "bottom": []}
    if substrate in straps:
        sides["top"].append((substrate, False))
        sides["bottom"].append((substrate, True))
    others = [net for net in sorted(straps, key=order) if net != substrate]
    for k, net in enumerate(others):
        sides["bottom" if k % 2 else "top"].append((net, True))
    return sides


def spacing(a, b):
    return WIDE_SPACE if max(a, b) > WIDE else SPACE


def roles_of(plan):
    """Sort the plan's nets into the gate lines, the quiet nets and the switched pairs."""
    unit, legend = plan["unit"], plan["legend"]
    active = [entry["nets"] for entry in legend.values() if not entry.get("dummy", False)]
    sensitive = {nets[t] for nets in active for t in SENSITIVE[unit]}
    switched = {t for pair in PAIRS[unit] for t in pair}
    quiet = {net for entry in legend.values() for t, net in entry["nets"].items() if t not in switched}
    quiet = (quiet | {plan["substrate"]}) - sensitive
    every = {net for entry in legend.values() for net in entry["nets"].values()}
    partner = {}
    for nets in active:
        for one, other in PAIRS[unit]:
            a, b = nets[one], nets[other]
            if a != b and not {a, b} & (sensitive | quiet):
                partner[a], partner[b] = b, a
    return Roles(sensitive, quiet, every - sensitive - quiet, partner)


def lineup(nets, widths, order, roles):
    """Order a row's tracks bottom up.

    The gate line lies between quiet tracks, the widest of them above it as the shield, and the
    switched nets follow above in complementary pairs, so a select edge couples to the gate line
    only through the shield and each select's own complement sits beside it."""
    quiet = sorted((n for n in nets if n in roles.quiet), key=order)
    sensitive = sorted((n for n in nets if n in roles.sensitive), key=order)
    paired = []
    for net in sorted(nets, key=order):
        if net not in roles.switched or net in paired:
            continue
        paired.append(net)
        partner = roles.partner.get(net)
        if partner in nets and partner not in paired:
            paired.append(partner)
    if not sensitive:
        return quiet + paired
    shield = max(quiet, key=lambda n: widths[n], default=None)
    below = [n for n in quiet if n != shield]
    return below + sensitive + ([shield] if shield else []) + paired


def stack(lined, widths, switched, floor):
    """Return track centres from the band bottom and the band height that holds them.

    No switched track starts below the floor, which keeps it clear of the gate straps."""
    centres = {}
    y = None
    for k, net in enumerate(lined):
        width = widths[net]
        if y is None:
            y = max(BAND_MARGIN, EDGE_MARGIN + width // 2)
        else:
            previous = widths[lined[k - 1]]
            y += previous // 2 + spacing(previous, width) + width // 2
        if net in switched and floor is not None:
            y = max(y, floor + width // 2)
        centres[net] = y
    top = lined[-1]
    return centres, y + max(BAND_MARGIN, EDGE_MARGIN + widths[top] // 2)


def draw(layout, plan):
    name = plan["name"]
    started = time.perf_counter()
    work = Work()
    top = layout.create_cell(name)
    shapes = {key: top.shapes(layout.layer(*number)) for key, number in (
        ("via1", kit.VIA1), ("metal2", kit.METAL2), ("via2", kit.VIA2), ("metal3", kit.METAL3),
        ("via3", kit.VIA3), ("metal4", kit.METAL4), ("via4", kit.VIA4), ("metal5", kit.METAL5),
        ("topvia1", kit.TOPVIA1), ("topmetal1", kit.TOPMETAL1), ("metal2_text", kit.METAL2_TEXT),
        ("topmetal1_text", kit.TOPMETAL1_TEXT), ("boundary", kit.PR_BOUNDARY))}

    # Draw the unit
    tile = current_cell.make(layout, plan["sizes"])
    say(name, f"unit {tile.cell.name} pitch {tile.width / 1000:.2f} x {tile.height / 1000:.2f} um = "
              f"{tile.area_um2:.2f} um2")
    legend, substrate = plan["legend"], plan["substrate"]
    terminals = list(UNITS[plan["unit"]])
    ports = plan["ports"]

    def nets_of(symbol):
        nets = legend[symbol]["nets"]
        return {**{t: nets[t] for t in terminals}, "bulk": substrate}

    def order(net):
        return (ports.index(net) if net in ports else len(ports), net)

    # Size each row's band for its tracks, bottom row first
    roles = roles_of(plan)
    floor = max(tile.pins[t].y for t in SENSITIVE[plan["unit"]]) + STRAP_CAP + SPACE
    grid = plan["grid"]
    widths = {}
    rows = [Row(symbols) for symbols in reversed(grid)]
    bottom = 0
    for row in rows:
        nets = {net for symbol in row.symbols for net in nets_of(symbol).values()}
        for net in nets:
            widths.setdefault(net, plan["widths"].get(net, TRACK_DEFAULT))
        lined = lineup(nets, widths, order, roles)
        centres, needed = stack(lined, widths, roles.switched, floor if nets & roles.sensitive else None)
        row.height = max(tile.height, needed + (-needed) % 10)
        row.bottom = bottom
        row.tracks = {net: bottom + y for net, y in centres.items()}
        bottom += row.height

    # Place the tiles and strap every pin to its own net's track
    via1, metal2, via2 = shapes["via1"], shapes["metal2"], shapes["via2"]
    for number, row in enumerate(reversed(rows), 1):
        for column, symbol in enumerate(row.symbols):
            x0 = column * tile.width
            top.insert(db.CellInstArray(tile.cell.cell_index(), db.Trans(x0, row.bottom)))
            work.tiles += 1
            for terminal, net in nets_of(symbol).items():
                pin = tile.pins[terminal]
                x, y, track = x0 + pin.x, row.bottom + pin.y, row.tracks[net]
                low, high = min(y, track) - STRAP_CAP, max(y, track) + STRAP_CAP
                if high - low < STRAP_LENGTH:
                    low = max(row.bottom + BAND_MARGIN - STRAP_CAP, low - (STRAP_LENGTH - (high - low)))
                    high = max(high, low + STRAP_LENGTH)
                via1.insert(via_box(x, y))
                metal2.insert(box(x - STRAP_HALF, low, x + STRAP_HALF, high))
                via2.insert(via_box(x, track))
                work.via1 += 1
                work.via2 += 1
                work.straps += 1
                reach = row.reach.setdefault(net, [x, x])
                reach[0], reach[1] = min(reach[0], x), max(reach[1], x)
        say(name, f"row {number}/{len(rows)} drawn, {len(row.tracks)} tracks, band {row.height / 1000:.2f} um")

    # Give every strapped net a Metal4 strap over each tile column, in port order
    straps = sorted(plan["straps"], key=order)
    risers = {}
    if straps:
        strap_width, offsets = mesh_layout(tile.width, len(straps))
        strap_half = strap_width // 2
        for net, offset in zip(straps, offsets):
            risers[net] = [column * tile.width + offset for column in range(len(grid[0]))]
        say(name, f"{len(straps)} straps of {strap_width / 1000:.2f} um over every tile column: {' '.join(straps)}")

    # Ring the array, clear of every tile and strap
    extent = top.bbox()
    extent += box(extent.left, 0, extent.right, bottom)
    inner = extent.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    inner = box(*(v - v % 10 for v in (inner.left, inner.bottom)), *(v + (-v) % 10 for v in (inner.right, inner.top)))
    ring_width = max(RING_WIDTH, widths[substrate])
    ring_width += (-ring_width) % 20
    bands = guard_ring.draw(layout, top, inner, ring_width, "ptap")

    # Lay the unstrapped nets' columns beside the ring, each side's first over the ring. The gate
    # lines take the left side and the rest the right, the substrate first, so that no switched
    # track crosses a gate line's column and the whole array lies between them.
    outer = inner.enlarged(ring_width, ring_width)
    band = bands["right"]
    centres = {}
    for side, sign in (("left", -1), ("right", 1)):
        edge = previous = None
        for net in sorted(widths, key=lambda n: (n != substrate, order(n))):
            if net in risers or (net in roles.sensitive) != (side == "left"):
                continue
            width = widths[net]
            if edge is None:
                centres[net] = bands[side].center().x
                edge = centres[net] + sign * width // 2
                edge = max(edge, bands[side].right) if sign > 0 else min(edge, bands[side].left)
            else:
                centres[net] = edge + sign * (spacing(previous, width) + width // 2)
                edge = centres[net] + sign * width // 2
            previous = width

    # Run each row's tracks out to their columns, or across every strap of a strapped net
    metal3, via3 = shapes["metal3"], shapes["via3"]
    spans = {}
    for row in rows:
        for net, y in row.tracks.items():
            width = widths[net]
            left, right = row.reach[net][0] - STRAP_CAP, row.reach[net][1] + STRAP_CAP
            if net in risers:
                left = min(left, risers[net][0] - strap_half)
                right = max(right, risers[net][-1] + strap_half)
            elif centres[net] < left:
                left = centres[net] - max(STRAP_CAP, width // 2)
            else:
                right = centres[net] + max(STRAP_CAP, width // 2)
            metal3.insert(box(left, y - width // 2, right, y + width // 2))
            work.tracks += 1
            if net in risers:
                for x in risers[net]:
                    work.via3 += via_array(via3, x, y, strap_width, width)
                continue
            x = centres[net]
            work.via2 += via_array(via2, x, y, widths[net], width)
            span = spans.setdefault(net, [y - width // 2, y + width // 2])
            span[0], span[1] = min(span[0], y - max(STRAP_CAP, width // 2)), max(span[1], y + max(STRAP_CAP, width // 2))

    # Draw the columns and join the substrate's to the ring
    if substrate in centres:
        spans[substrate] = [outer.bottom, outer.top]
    for net, (low, high) in spans.items():
        half = widths[net] // 2
        if high - low < STRAP_LENGTH:
            middle = (low + high) // 2
            low, high = middle - STRAP_LENGTH // 2, middle + STRAP_LENGTH // 2
        metal2.insert(box(centres[net] - half, low, centres[net] + half, high))
        spans[net] = [low, high]
        work.columns += 1
    if substrate in centres:
        for row in rows:
            y = row.bottom + row.height // 2
            work.via1 += via_array(via1, centres[substrate], y, min(band.width(), widths[substrate]), kit.VIA + 2 * VIA_ENCLOSURE)

    # Stack the buses outward from the ring's inner edge, the labelled ones on TopMetal1 and the
    # others on Metal5. A labelled bus collects its net's full current evenly along its length, so
    # it drops I R / 8 from the label at its centre to its ends.
    buses = []
    if straps:
        across = (tile.width - WIDE_SPACE - 2 * TOP_VIA_IN_METAL5 - TOP_VIA) // TOP_VIA_PITCH + 1
        across = max(1, min(TOP_VIAS_ACROSS, across))
        cuts = across * TOP_VIA_PITCH - (TOP_VIA_PITCH - TOP_VIA)
        pad_half = max(strap_half, cuts // 2 + TOP_VIA_IN_METAL5)
        reach = max(strap_half, cuts // 2 + TOP_VIA_IN_TOP)
        left = min(xs[0] for xs in risers.values()) - reach
        right = max(xs[-1] for xs in risers.values()) + reach
        for side, level, sign in (("bottom", inner.bottom, -1), ("top", inner.top, 1)):
            previous = None
            for net, labelled in bus_sides(straps, substrate, order)[side]:
                width = strap_width
                if labelled:
                    active = sum(1 for row in grid for symbol in row
                                 if not legend[symbol].get("dummy", False) and net in legend[symbol]["nets"].values())
                    width = max(TOP_WIDTH, math.ceil(active * plan["unit_ua"] * BUS_SHEET_MOHM * (right - left)
                                                     / (8000 * BUS_DROP_UV)))
                    width += (-width) % 20
                if previous is not None:
                    if labelled and previous.labelled:
                        level += sign * TOP_SPACE
                    else:
                        level += sign * (BUS_WIDE_SPACE if max(width, previous.top - previous.bottom) > BUS_WIDE else WIDE_SPACE)
                far = level + sign * width
                previous = Bus(net, side, min(level, far), max(level, far), labelled)
                buses.append(previous)
                level = far
        for bus in buses:
            shapes[bus.layer].insert(box(left, bus.bottom, right, bus.top))
            work.buses += 1
            say(name, f"{bus.side} bus {bus.net} {(bus.top - bus.bottom) / 1000:.2f} um on {bus.layer}"
                      f"{', labelled' if bus.labelled else ''}")

    # Run each strap through to its own net's buses, with Via4 only there, and up to a TopMetal1
    # bus through a Metal5 pad. Via4 rows are capped at one for each tile row that the strap serves.
    for net, xs in risers.items():
        own = [bus for bus in buses if bus.net == net]
        low = min([bus.bottom for bus in own if bus.side == "bottom"], default=0)
        high = max([bus.top for bus in own if bus.side == "top"], default=bottom)
        for x in xs:
            shapes["metal4"].insert(box(x - strap_half, low, x + strap_half, high))
            work.mesh += 1
            for bus in own:
                y, height = (bus.bottom + bus.top) // 2, bus.top - bus.bottom
                work.via4 += via_array(shapes["via4"], x, y, strap_width, height, rows_max=len(rows))
                if bus.labelled:
                    shapes["metal5"].insert(box(x - pad_half, bus.bottom, x + pad_half, bus.top))
                    work.pads += 1
                    work.top_vias += top_via_array(shapes["topvia1"], x, y, 2 * pad_half, height)

    # Join the substrate's straps to the ring's top and bottom sides through a via stack
    if substrate in risers:
        pad = max(ring_width, -(-METAL_AREA // strap_width))
        pad += (-pad) % 20
        for x in risers[substrate]:
            for side in ("bottom", "top"):
                y = bands[side].center().y
                work.via3 += via_array(via3, x, y, strap_width, ring_width)
                metal3.insert(box(x - strap_half, y - pad // 2, x + strap_half, y + pad // 2))
                work.via2 += via_array(via2, x, y, strap_width, ring_width)
                metal2.insert(box(x - strap_half, y - pad // 2, x + strap_half, y + pad // 2))
                work.via1 += via_array(via1, x, y, strap_width, ring_width)

    # Label the ports on their columns, and the strapped ones at the centre of their labelled bus
    for port in ports:
        if port in risers:
            bus = next(bus for bus in buses if bus.net == port and bus.labelled)
            x, y = (left + right) // 2, (bus.bottom + bus.top) // 2
            shapes["topmetal1_text"].insert(db.Text(port, db.Trans(x - x % 10, y - y % 10)))
            continue
        low, high = spans[port]
        y = (low + high) // 2
        y -= y % 10
        shapes["metal2_text"].insert(db.Text(port, db.Trans(centres[port], y)))

    # Bound the drawing
    outline = top.bbox()
    shapes["boundary"].insert(outline)
    size = f"{outline.width() / 1000:.2f} x {outline.height() / 1000:.2f} um = {outline.area() / 1e6:.1f} um2"
    say(name, f"{len(rows)} x {len(grid[0])} tiles, {sum(len(r.tracks) for r in rows)} row tracks, "
              f"{len(spans)} columns, {size}")
    say(name, f"work: {work.line()}")
    say(name, f"drawn in {time.perf_counter() - started:.2f} s")
    return top, outline, work


def build(plan_path, out):
    say("tiler", f"reading {plan_path}")
    plan = read_plan(plan_path)
    name = plan["name"]
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    draw(layout, plan)

    # Write the stream
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(out)
    say(name, f"wrote {out}")


if __name__ == "__main__":
    arguments = globals()
    if "plan" not in arguments or "out" not in arguments:
        print("tiler: error: give -rd plan=PLAN.json -rd out=OUT.gds", file=sys.stderr)
        sys.exit(2)
    try:
        build(arguments["plan"], arguments["out"])
    except (PlanError, current_cell.CellError, ValueError) as error:
        print(f"tiler: error: {error}", file=sys.stderr)
        sys.exit(1)
