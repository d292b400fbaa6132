"""Ring oscillator layout."""

import itertools
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import klayout.db as db

from albtile import kit
from albtile.layout import ring_slice, rows, spice
from albtile.layout.geometry import box, snap, via_box
from albtile.primitives import guard_ring

CELL = "ring_osc"
SLICE = ring_slice.CELL
SUBSTRATE = "vss"
WELL = "vdd"

# The slices face each other across the channel with the edge of their NMOS row, which lies nearer
# the rail tracks than the PMOS row and well tap do
FACING = "bottom"
OUTER = {"top": "bottom", "bottom": "top"}[FACING]

PITCH = kit.TRACK_PITCH
MARGIN = PITCH
HALF = kit.STRAP // 2
PAD = kit.VIA_PAD
GAP = rows.SEGMENT_GAP
AREA_LENGTH = rows.METAL_AREA_LENGTH
EXIT_GRID = rows.EXIT_GRID
RING_WIDTH = rows.RING_WIDTH
LABEL_GRID = 10
METAL5_TEXT = (67, 25)


@dataclass
class Pin:
    net: str
    x: int
    side: str
    group: tuple
    part: tuple = None


@dataclass
class Segment:
    net: str
    side: str
    left: int
    right: int
    track: int = -1


@dataclass
class Block:
    name: str
    cell: object
    outline: object
    side: str
    exits: dict
    width: int
    height: int
    trans: object = None


@dataclass
class Channel:
    pins: list
    segments: list = field(default_factory=list)
    jogs: dict = field(default_factory=dict)
    straights: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)


class TopError(Exception):
    pass


# Read the top's elements as (name, model, port-to-net binding); a primitive device binds its nodes to themselves
def elements(netlist):
    subckts = spice.read_subckts(Path(netlist).read_text())
    if CELL not in subckts:
        raise spice.NetlistError(f"{netlist}: no subcircuit {CELL}")
    found = []
    for words in subckts[CELL].lines:
        nodes, model, _ = spice.split_element(words)
        ports = subckts[model].ports if model in subckts else nodes
        if len(ports) != len(nodes):
            raise spice.NetlistError(f"{words[0]}: {len(nodes)} nets for {len(ports)} ports of {model}")
        found.append((words[0], model, words, dict(zip(ports, nodes))))
    return subckts, found


# Flatten one element of the top into devices on the top's nets
def element_devices(subckts, words):
    nodes, _, _ = spice.split_element(words)
    ports = list(dict.fromkeys(nodes))
    wrapper = f"{CELL}/{words[0]}"
    subckts = {**subckts, wrapper: spice.Subckt(wrapper, ports, [words])}
    devices = []
    spice.flatten(subckts, wrapper, ports, "", devices)
    return devices


# Draw one support element with the generic placer and bring its outside nets up to Metal5
def build_support(layout, name, devices, outside):
    pmos = any(d.kind == "pmos" for d in devices)
    used = {net for d in devices for net in d.terminals.values()}
    ports = sorted(net for net in used if net in outside and net != SUBSTRATE)
    cell = layout.create_cell(name)
    drawn = rows.RowLayout(layout, cell, devices, ports, substrate=SUBSTRATE, well=WELL if pmos else None,
                           port_tracks=True)
    outline = drawn.build()
    exits, taken = {}, []
    for net in ports:
        if net == WELL and pmos:
            x, y = drawn.supply_exit(FACING, taken)
        else:
            x, y = drawn.exit(net, FACING, taken)
        taken.append(x)
        exits[net] = [(x, y)]
    return Block(name, cell, outline, "", exits, outline.width(), outline.height())


# Facing-edge pins of every placed block, grouped by the block and its port. A slice takes a shared
# port out once from each half and leaves the two exits apart, so each of its exits is also a part of
# its own, which the channel must join.
def block_pins(block, binding, edge_y, apart=False):
    pins = []
    for port, points in block.exits.items():
        net = binding.get(port, port)
        for number, (x, _) in enumerate(points):
            part = (block.name, port, number) if apart else (block.name, port)
            pins.append(Pin(net, (block.trans * db.Point(x, edge_y)).x, block.side, (block.name, port), part))
    return pins


def clear(x, taken):
    return all(abs(x - t) >= PITCH for t in taken)


# Place the jogs, those with the least room first, where they add the least wire. A net whose pins
# are the mirror image of another's about the slices' axis places its jog with the image's.
def place_jogs(rooms, taken, low, high, axis):
    jogs = {}
    mirrored = {}
    for net, (start, stop, pins) in rooms.items():
        image = {(2 * axis - x, side) for x, side in pins}
        for other, (_, _, others) in rooms.items():
            if other != net and set(others) == image:
                mirrored[net] = other
    columns = range(low + (-low) % EXIT_GRID, high + 1, EXIT_GRID)
    for net, (start, stop, _) in sorted(rooms.items(), key=lambda item: (item[1][1] - item[1][0], item[0])):
        if net in jogs:
            continue
        twin = mirrored.get(net)

        def cost(x):
            extra = max(start - x, 0, x - stop)
            return extra, abs(2 * x - start - stop)

        fits = [x for x in columns if clear(x, taken) and (
            twin is None or clear(2 * axis - x, taken) and abs(2 * axis - 2 * x) >= PITCH)]
        if not fits:
            raise TopError(f"the channel finds no column for the jog of {net}")
        x = min(fits, key=cost)
        jogs[net] = x
        taken.append(x)
        if twin is not None:
            jogs[twin] = 2 * axis - x
            taken.append(2 * axis - x)
    return jogs


def connected(pins, straights, key=lambda pin: pin.group):
    parent = {}

    def find(item):
        while parent.setdefault(item, item) != item:
            item = parent[item]
        return item

    for pin in pins:
        find(key(pin))
    for low, high in straights:
        parent[find(low)] = find(high)
    return len({find(key(pin)) for pin in pins}) == 1


def part(pin):
    return pin.part or pin.group


# The parts that the straights, the drawn segments and the jog join, as pairs
def joins(net, low, high, segments, jog):
    pairs = [(part(a), part(b)) for a in low for b in high if a.x == b.x]
    for segment in segments:
        if segment.net != net:
            continue
        members = [part(p) for p in (low if segment.side == "low" else high)] + (["jog"] if jog is not None else [])
        pairs += [(members[0], member) for member in members[1:]]
    return pairs


# Give each net a Metal4 segment on each side of the channel that it has pins on, joined by a
# Metal5 jog at a free column. A net whose pins face each other on one column joins straight across.
def plan_channel(pins, left, right, axis):
    channel = Channel(pins)
    nets = sorted({pin.net for pin in pins})
    taken = [pin.x for pin in pins]
    rooms, sides, split = {}, {}, {}
    for net in nets:
        own = [pin for pin in pins if pin.net == net]
        low = [p for p in own if p.side == "low"]
        high = [p for p in own if p.side == "high"]
        split[net] = (own, low, high)
        straights = [(a.group, b.group) for a in low for b in high if a.x == b.x]
        channel.straights[net] = sorted({a.x for a in low for b in high if a.x == b.x})
        if net == SUBSTRATE:
            for side, members in (("low", low), ("high", high)):
                if members:
                    xs = [p.x for p in members]
                    end = left if min(xs) - left <= right - max(xs) else right
                    channel.segments.append(Segment(net, side, min(xs + [end]), max(xs + [end])))
            continue
        if connected(own, straights):
            continue
        if low and high and not straights:
            xs = sorted(p.x for p in own)
            rooms[net] = (xs[0], xs[-1], [(p.x, p.side) for p in own])
        sides[net] = (low, high)
    channel.jogs = place_jogs(rooms, taken, left + PITCH, right - PITCH, axis)

    # Join each side's pins and the jog on one segment
    for net, (low, high) in sides.items():
        jog = channel.jogs.get(net)
        for side, members in (("low", low), ("high", high)):
            groups = {p.group for p in members} | ({"jog"} if jog is not None else set())
            xs = [p.x for p in members] + ([jog] if jog is not None else [])
            if members and len(groups) > 1:
                channel.segments.append(Segment(net, side, min(xs), max(xs)))

    # Add a segment on a side whose split exits the rule above leaves apart
    for net in nets:
        if net == SUBSTRATE:
            continue
        own, low, high = split[net]
        jog = channel.jogs.get(net)
        for side, members in (("low", low), ("high", high)):
            drawn = {s.side for s in channel.segments if s.net == net}
            pairs = joins(net, low, high, channel.segments, jog)
            if side in drawn or not members or connected(own, pairs, key=part):
                continue
            xs = [p.x for p in members] + ([jog] if jog is not None else [])
            channel.segments.append(Segment(net, side, min(xs), max(xs)))
        if not connected(own, joins(net, low, high, channel.segments, jog), key=part):
            raise TopError(f"the channel leaves the exits of {net} apart")
    return channel


# Pack each side's segments onto Metal4 tracks from its own edge inward
def pack(channel):
    for side in ("low", "high"):
        ends = []
        for segment in sorted((s for s in channel.segments if s.side == side), key=lambda s: s.left):
            start, stop = span(segment)
            for k, end in enumerate(ends):
                if start >= end + GAP:
                    segment.track, ends[k] = k, stop
                    break
            else:
                segment.track = len(ends)
                ends.append(stop)
        channel.tracks[side] = len(ends)


def span(segment):
    start, stop = segment.left - PAD, segment.right + PAD
    if stop - start < AREA_LENGTH:
        stop = start + AREA_LENGTH
    return start, stop


class Top:
    def __init__(self, layout, netlist):
        self.layout = layout
        self.netlist = netlist
        self.cell = layout.create_cell(CELL)
        self.layer = {name: layout.layer(*number) for name, number in (
            ("metal1", kit.METAL1), ("via1", kit.VIA1), ("metal2", kit.METAL2), ("via2", kit.VIA2),
            ("metal3", kit.METAL3), ("via3", kit.VIA3), ("metal4", kit.METAL4), ("via4", kit.VIA4),
            ("metal5", kit.METAL5), ("metal1_text", kit.METAL1_TEXT), ("metal4_text", kit.METAL4_TEXT),
            ("metal5_text", METAL5_TEXT), ("boundary", kit.PR_BOUNDARY))}
        self.labels = {}

    def insert(self, name, shape):
        self.cell.shapes(self.layer[name]).insert(shape)

    def metal(self, name, shape, net):
        self.insert(name, shape)
        self.labels.setdefault(net, (name, shape.center()))

    def read(self):
        print(f"{CELL}: reading {self.netlist}")
        self.ports, self.devices = spice.read(self.netlist, CELL)
        self.subckts, found = elements(self.netlist)
        self.slices = [(name, binding) for name, model, _, binding in found if model.startswith(SLICE)]
        if len(self.slices) != 2:
            raise TopError(f"{CELL} needs exactly two {SLICE} instances, not {len(self.slices)}")
        self.models = [model for _, model, _, _ in found if model.startswith(SLICE)]
        if self.subckts[self.models[0]].ports != self.subckts[self.models[1]].ports:
            raise TopError(f"{CELL}: {self.models[0]} and {self.models[1]} differ in their ports")
        self.supports = [(name, words) for name, model, words, _ in found if not model.startswith(SLICE)]

        # Nets that leave an element: top ports and nets that two elements share
        count = {}
        for _, _, _, binding in found:
            for net in set(binding.values()):
                count[net] = count.get(net, 0) + 1
        self.count = count
        self.outside_shared = {net for net, n in count.items() if n > 1}
        self.outside = self.outside_shared | set(self.ports)

    # Run a slice port to the outer edge when it carries a top port that nothing else takes, else to the channel
    def slice_edges(self):
        ports = self.subckts[self.models[0]].ports
        self.edges = {}
        for port in ports:
            nets = [binding[port] for _, binding in self.slices]
            lone = all(net in self.ports and net != SUBSTRATE and net not in self.outside_shared for net in nets)
            self.edges[port] = OUTER if lone else FACING

        # Rails join one port of each slice, two different ones, and nothing else
        first, second = (binding for _, binding in self.slices)
        self.rails = tuple(sorted(port for port in ports if self.count[first[port]] == 2 and first[port] not in self.ports
                                  and list(first.values()).count(first[port]) == 1
                                  and list(second.values()).count(first[port]) == 1 and second[port] != first[port]))

    def build_blocks(self):
        started = time.time()

        # Draw each slice from its own subcircuit, once for both when they share one
        drawn = {}
        for model in self.models:
            if model not in drawn:
                drawn[model] = ring_slice.build(self.layout, self.netlist, self.edges, rails=self.rails, facing=FACING,
                                                cell_name=model)
                outline = drawn[model].outline
                print(f"{CELL}: {model} drawn in {time.time() - started:.1f} s, "
                      f"{outline.width() / 1000:.2f} x {outline.height() / 1000:.2f} um, rails {' '.join(self.rails)}")
        self.slice = {side: drawn[model] for side, model in zip(("low", "high"), self.models)}
        self.blocks = []
        for name, words in self.supports:
            devices = element_devices(self.subckts, words)
            model = spice.split_element(words)[1]
            cell_name = model if model in self.subckts and sum(m == model for m in self.support_models()) == 1 else \
                f"{CELL}_{name.lower()}"
            block = build_support(self.layout, cell_name, devices, self.outside)
            block.binding = {net: net for net in block.exits}
            self.blocks.append(block)
            print(f"{CELL}: {cell_name} drawn, {len(devices)} devices, "
                  f"{block.width / 1000:.2f} x {block.height / 1000:.2f} um")

    def support_models(self):
        return [spice.split_element(words)[1] for _, words in self.supports]

    # Stack the slices, one of them flipped, with their facing edges on the channel, and put the
    # support blocks to the right of them, below or above the channel, facing it too
    def place(self, gap):
        low, high = self.slice["low"].outline, self.slice["high"].outline
        self.width = {"low": low.width(), "high": high.width()}
        low_edge, high_edge = low.height(), low.height() + gap
        self.trans = {}
        if FACING == "top":
            self.trans["low"] = db.Trans(-low.left, -low.bottom)
            self.trans["high"] = db.Trans(0, high_edge + high.top) * db.Trans(db.Trans.M0, -high.left, 0)
        else:
            self.trans["low"] = db.Trans(0, low.top) * db.Trans(db.Trans.M0, -low.left, 0)
            self.trans["high"] = db.Trans(-high.left, high_edge - high.bottom)
        self.low_edge, self.high_edge = low_edge, high_edge
        x = dict(self.width)
        for block in self.blocks:
            facing = block.outline.top if FACING == "top" else block.outline.bottom
            if block.side == "low":
                if FACING == "top":
                    block.trans = db.Trans(x["low"] - block.outline.left, low_edge - facing)
                else:
                    block.trans = db.Trans(x["low"], low_edge + facing) * db.Trans(db.Trans.M0, -block.outline.left, 0)
            else:
                if FACING == "top":
                    block.trans = db.Trans(x["high"], high_edge + facing) * db.Trans(db.Trans.M0, -block.outline.left, 0)
                else:
                    block.trans = db.Trans(x["high"] - block.outline.left, high_edge - facing)
            x[block.side] += block.width

    # Put each support block below or above the channel, whichever way the block is narrowest and then
    # the channel, which every rail crosses, needs the fewest tracks
    def assign_sides(self):
        best = None
        for sides in itertools.product(("low", "high"), repeat=len(self.blocks)):
            for block, side in zip(self.blocks, sides):
                block.side = side
            self.place(0)
            channel = self.plan()
            widths = [self.row_width(side) for side in ("low", "high")]
            key = (max(widths), channel.tracks["low"] + channel.tracks["high"], sides)
            if best is None or key < best:
                best = key
        for block, side in zip(self.blocks, best[2]):
            block.side = side

    def row_width(self, side):
        return self.width[side] + sum(b.width for b in self.blocks if b.side == side)

    def plan(self):
        self.right = max(self.row_width(side) for side in ("low", "high"))
        axis = (self.trans["low"] * db.Point(self.slice["low"].axis, 0)).x
        channel = plan_channel(self.pins(), 0, self.right, axis)
        pack(channel)
        return channel

    def pins(self):
        found = []
        for (name, binding), side in zip(self.slices, ("low", "high")):
            drawn = self.slice[side]
            edge = drawn.outline.top if FACING == "top" else drawn.outline.bottom
            block = Block(name, drawn.cell, drawn.outline, side, {
                port: points for port, points in drawn.exits.items() if self.edges.get(port) == FACING}, 0, 0,
                self.trans[side])
            found += block_pins(block, binding, edge, apart=True)
        for block in self.blocks:
            edge = block.outline.top if FACING == "top" else block.outline.bottom
            found += block_pins(block, block.binding, edge)
        return found

    def route_channel(self):
        self.assign_sides()
        self.place(0)
        channel = self.plan()

        # Keep the two sides' tracks apart, so that stubs on one column stay a space apart
        low, high = channel.tracks["low"], channel.tracks["high"]
        if low and high:
            gap = 2 * MARGIN + (low + high - 2) * PITCH + max(PITCH, 2 * PAD + GAP)
        else:
            gap = (low + high + 2) * PITCH
        self.place(gap)
        channel.pins = self.pins()
        self.channel = channel
        self.gap = gap

    def track_y(self, side, track):
        if side == "low":
            return self.low_edge + MARGIN + track * PITCH
        return self.high_edge - MARGIN - track * PITCH

    def draw_channel(self):
        channel = self.channel
        level = {}
        for segment in channel.segments:
            y = self.track_y(segment.side, segment.track)
            level[segment.net, segment.side] = y
            start, stop = span(segment)
            self.metal("metal4", box(start, y - HALF, stop, y + HALF), segment.net)

        # Stubs from each pin to its track, or across to the far side on a straight column
        for pin in channel.pins:
            edge = self.low_edge if pin.side == "low" else self.high_edge
            inward = 1 if pin.side == "low" else -1
            if pin.x in channel.straights.get(pin.net, []):
                if pin.side == "low":
                    self.metal("metal5", box(pin.x - HALF, self.low_edge, pin.x + HALF, self.high_edge), pin.net)
                    for side in ("low", "high"):
                        if (pin.net, side) in level:
                            self.insert("via4", via_box(pin.x, level[pin.net, side]))
                continue
            y = level.get((pin.net, pin.side))
            if y is None:
                self.metal("metal5", box(pin.x - HALF, edge, pin.x + HALF, edge + inward * AREA_LENGTH), pin.net)
                continue
            self.metal("metal5", box(pin.x - HALF, edge, pin.x + HALF, y + inward * PAD), pin.net)
            self.insert("via4", via_box(pin.x, y))

        # Jogs from the low track to the high one
        for net, x in channel.jogs.items():
            low, high = level[net, "low"], level[net, "high"]
            self.metal("metal5", box(x - HALF, low - PAD, x + HALF, high + PAD), net)
            self.insert("via4", via_box(x, low))
            self.insert("via4", via_box(x, high))

        # Drop the substrate tracks onto the outer ring at the channel's ends
        for segment in channel.segments:
            if segment.net != SUBSTRATE:
                continue
            y = level[SUBSTRATE, segment.side]
            x = -RING_WIDTH // 2 if segment.left <= 0 else self.right + RING_WIDTH // 2
            start, stop = span(segment)
            self.insert("metal4", box(min(start, x - PAD), y - HALF, max(stop, x + PAD), y + HALF))
            for name in ("via1", "via2", "via3"):
                self.insert(name, via_box(x, y))
            pad = box(x - HALF, y - AREA_LENGTH // 2, x + HALF, y + AREA_LENGTH // 2)
            self.insert("metal2", pad)
            self.insert("metal3", pad)

    def draw(self):
        for (name, _), side in zip(self.slices, ("low", "high")):
            self.cell.insert(db.CellInstArray(self.slice[side].cell.cell_index(), self.trans[side]))
        for block in self.blocks:
            self.cell.insert(db.CellInstArray(block.cell.cell_index(), block.trans))
        self.draw_channel()
        self.draw_outer_pins()

        # Close one ptap ring around every block; the blocks' own rings abut it and each other
        inner = db.Box()
        for side in ("low", "high"):
            inner += self.slice[side].outline.transformed(self.trans[side])
        for block in self.blocks:
            inner += block.outline.transformed(block.trans)
        inner += box(0, self.low_edge, self.right, self.high_edge)
        self.ring = guard_ring.draw(self.layout, self.cell, inner, RING_WIDTH, "ptap")
        self.outline = inner.enlarged(RING_WIDTH, RING_WIDTH)
        self.insert("boundary", self.outline)

    # Pads and labels for slice ports that leave by the outer edge
    def draw_outer_pins(self):
        for (name, binding), side in zip(self.slices, ("low", "high")):
            drawn = self.slice[side]
            edge = drawn.outline.bottom if OUTER == "bottom" else drawn.outline.top
            for port, points in drawn.exits.items():
                if self.edges.get(port) != OUTER:
                    continue
                net = binding[port]
                for x, _ in points:
                    point = self.trans[side] * db.Point(x, edge)
                    inward = 1 if point.y > self.low_edge else -1
                    self.metal("metal5", box(point.x - HALF, point.y - inward * 100, point.x + HALF,
                                             point.y + inward * (AREA_LENGTH - 100)), net)

    def label(self):
        for port in self.ports:
            if port == SUBSTRATE:
                band = self.ring["bottom"]
                self.insert("metal1_text", db.Text(port, db.Trans(snap(band.center(), LABEL_GRID))))
                continue
            if port not in self.labels:
                raise TopError(f"port {port} has no metal in the top cell to label")
            name, point = self.labels[port]
            self.insert(f"{name}_text", db.Text(port, db.Trans(snap(point, LABEL_GRID))))

    def build(self):
        self.read()
        self.slice_edges()
        self.build_blocks()
        self.route_channel()
        self.draw()
        self.label()
        return self.outline


def build(netlist, out):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = Top(layout, netlist)
    outline = top.build()

    # Write the stream
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(out)
    width, height = outline.width() / 1000, outline.height() / 1000
    resistors = sum(rows.is_resistor(d.kind) for d in top.devices)
    print(f"{CELL}: channel of {top.gap / 1000:.2f} um, {top.channel.tracks['low']} + {top.channel.tracks['high']} tracks")
    print(f"{CELL}: wrote {out}, {len(top.devices) - resistors} transistors and {resistors} resistors, "
          f"{width:.2f} x {height:.2f} um = {width * height:.1f} um2")


if __name__ == "__main__":
    arguments = globals()
    try:
        build(arguments.get("netlist", f"build/netlist/{CELL}.spice"), arguments.get("out", f"build/gds/{CELL}.gds"))
    except (OSError, spice.NetlistError, rows.LayoutError, TopError) as error:
        print(f"{CELL}: error: {error}", file=sys.stderr)
        sys.exit(1)
