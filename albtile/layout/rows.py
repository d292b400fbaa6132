"""Two-row transistor placement and channel routing."""

import math
import random
from dataclasses import dataclass, field

import klayout.db as db

from albtile import kit
from albtile.primitives import guard_ring

# Design rules in nm
VIA = 190
VIA_HALF = VIA // 2
VIA_PAD = 145
VIA_SIDE = 105
STRAP = 200
STRAP_HALF = STRAP // 2
TRACK_PITCH = 410
SEGMENT_GAP = 210
METAL_AREA_LENGTH = 740
BAR = 290
BAR_GAP = 180
CONT_HALF = 80
POLY_PAD_HALF = 150
GATE_PAD_HALF_X = 150
GATE_PAD_HALF_Y = 160
GATE_OFFSET = 320
DEVICE_GAP = 270
NWELL_OVER_P = 310
NWELL_TO_N = 310
NWELL_OVER_TAP = 240
PSD_OVER_GATE = 300
PSD_SIDE = 180
RING_WIDTH = 400
RING_MARGIN = 450
RING_TO_NWELL = 300

# Placement and track weights
STRAP_SHARE = 1.0
SECOND_NEIGHBOUR = 0.25
OTHER_NET_WEIGHT = 0.35
WIDTH_WEIGHT = 3.0
PLACEMENT_STEPS = 40000


class LayoutError(Exception):
    pass


def box(x0, y0, x1, y1):
    return db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def snap(point):
    return db.Point(point.x - point.x % 10, point.y - point.y % 10)


def via_box(x, y):
    return box(x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)


@dataclass
class Template:
    kind: str
    cell: db.Cell
    shapes: dict
    vias: dict
    pitch: int
    activ: db.Box
    high: int
    source_bar: db.Box


@dataclass
class Placed:
    device: object
    template: Template
    trans: db.Trans
    row: str


@dataclass
class Terminal:
    net: str
    x: int
    y: int
    row: str
    tie: object = None


@dataclass
class Net:
    name: str
    terminals: list = field(default_factory=list)
    track: int = -1

    def span(self):
        xs = [t.x for t in self.terminals]
        left, right = min(xs) - VIA_PAD, max(xs) + VIA_PAD
        if right - left < METAL_AREA_LENGTH:
            right = left + METAL_AREA_LENGTH
        return left, right


def sorted_boxes(cell, layer):
    edges = {(b.left, b.bottom, b.right, b.top) for b in (shape.bbox() for shape in cell.shapes(layer).each())}
    return [db.Box(*edge) for edge in sorted(edges)]


def make_template(layout, kind, w, l, ng, layers):
    params = {"w": f"{w:.4g}u", "l": f"{l:.4g}u", "ng": str(ng)}
    cell = layout.create_cell(kind, "SG13_dev", params)
    if cell is None:
        raise LayoutError(f"the kit made no {kind} PCell for {params}")
    activ = db.Region(cell.shapes(layers["activ"])).bbox()
    columns = sorted_boxes(cell, layers["metal1"])
    polys = sorted_boxes(cell, layers["poly"])
    conts = sorted_boxes(cell, layers["cont"])
    if len(columns) != ng + 1 or len(polys) != ng or not conts or activ.empty():
        raise LayoutError(f"the {kind} PCell for {params} is broken: {len(columns)} contact columns, {len(polys)} gates")
    bottom = min(activ.bottom, min(c.bottom for c in columns))
    top = max(activ.top, max(c.top for c in columns))
    cont_top = max(c.top for c in conts)
    shapes = {name: [] for name in ("metal1", "poly", "cont")}

    # Join the sources below
    sources = columns[0::2]
    xs = sources[0].center().x
    y_source = bottom - BAR_GAP - BAR // 2
    shapes["metal1"].append(box(min(sources[0].left, xs - VIA_SIDE), bottom - BAR_GAP - BAR,
                                max(sources[-1].right, xs + VIA_SIDE), bottom - BAR_GAP))
    for column in sources:
        shapes["metal1"].append(box(column.left, bottom - BAR_GAP, column.right, column.bottom))

    # Join the drains above
    drains = columns[1::2]
    xd = drains[-1].center().x
    y_drain = top + BAR_GAP + BAR // 2
    shapes["metal1"].append(box(min(drains[0].left, xd - VIA_SIDE), top + BAR_GAP,
                                max(drains[-1].right, xd + VIA_SIDE), top + BAR_GAP + BAR))
    for column in drains:
        shapes["metal1"].append(box(column.left, column.top, column.right, top + BAR_GAP))

    # Join the gates and contact them beside the diffusion
    xg = activ.right + GATE_OFFSET
    strap_bottom = max(activ.top + 100, cont_top + 110, max(p.top for p in polys) - 80)
    yg = strap_bottom + POLY_PAD_HALF
    shapes["poly"].append(box(polys[0].left, strap_bottom, xg + POLY_PAD_HALF, strap_bottom + 2 * POLY_PAD_HALF))
    shapes["cont"].append(box(xg - CONT_HALF, yg - CONT_HALF, xg + CONT_HALF, yg + CONT_HALF))
    shapes["metal1"].append(box(xg - GATE_PAD_HALF_X, yg - GATE_PAD_HALF_Y, xg + GATE_PAD_HALF_X, yg + GATE_PAD_HALF_Y))

    source_bar = shapes["metal1"][0]
    vias = {"source": (xs, y_source), "drain": (xd, y_drain), "gate": (xg, yg)}
    high = max(max(y for _, y in vias.values()) + VIA_PAD, top + BAR_GAP + BAR, strap_bottom + 2 * POLY_PAD_HALF)
    return Template(kind, cell, shapes, vias, xg + DEVICE_GAP, activ, high, source_bar)


class RowLayout:
    def __init__(self, layout, top_cell, devices, ports, substrate="vss", well="vdd", rails=()):
        self.layout = layout
        self.rails = set(rails)
        self.cell = top_cell
        self.devices = devices
        self.ports = ports
        self.substrate = substrate
        self.well = well
        self.layer = {name: layout.layer(*number) for name, number in (
            ("activ", kit.ACTIV), ("poly", kit.GATPOLY), ("cont", kit.CONT), ("metal1", kit.METAL1),
            ("via1", kit.VIA1), ("metal2", kit.METAL2), ("via2", kit.VIA2), ("metal3", kit.METAL3),
            ("via3", kit.VIA3), ("metal4", kit.METAL4), ("psd", kit.PSD), ("nwell", kit.NWELL),
            ("metal1_text", kit.METAL1_TEXT), ("metal2_text", kit.METAL2_TEXT), ("boundary", kit.PR_BOUNDARY))}
        self.templates = {}
        self.placed = []
        self.nets = {}

    def template(self, device):
        key = (device.kind, round(device.w, 4), round(device.l, 4), device.ng)
        if key not in self.templates:
            self.templates[key] = make_template(self.layout, device.kind, device.w, device.l, device.ng, self.layer)
        return self.templates[key]

    def insert(self, name, shape):
        self.cell.shapes(self.layer[name]).insert(shape)

    def check(self):
        for device in self.devices:
            expected = self.substrate if device.kind == "nmos" else self.well
            if device.bulk != expected:
                raise LayoutError(f"{device.name}: bulk {device.bulk} cannot be drawn, only {expected}")
            if device.ng < 1:
                raise LayoutError(f"{device.name}: ng must be at least 1")
            finger = round(device.finger * 1000)
            if finger < 300 and finger % 10:
                raise LayoutError(f"{device.name}: a finger of {device.finger:g} um under 0.3 um must be a multiple of 10 nm")
        used = {net for d in self.devices for net in (d.drain, d.gate, d.source)}
        for port in self.ports:
            if port not in used and port not in (self.substrate, self.well):
                raise LayoutError(f"port {port} reaches no device")

    # Split devices into a bottom NMOS row and a top row of PMOS followed by the NMOS overflow
    def split_rows(self):
        nmos = [d for d in self.devices if d.kind == "nmos"]
        pmos = [d for d in self.devices if d.kind == "pmos"]
        width = {id(d): self.template(d).pitch for d in self.devices}
        total = sum(width.values())
        bottom, filled = [], 0
        for device in nmos:
            if filled + width[id(device)] / 2 > total / 2 and pmos:
                break
            bottom.append(device)
            filled += width[id(device)]
        overflow = nmos[len(bottom):]
        return bottom, pmos, overflow

    # Lay out x positions: the bottom row, then the top row of PMOS and the NMOS overflow
    def positions(self, bottom, pmos, overflow):
        start = self.reserved + 300
        spots = []
        x = start
        for device in bottom:
            spots.append((device, x, "bottom"))
            x += self.template(device).pitch
        x = start
        pmos_right = None
        for device in pmos:
            template = self.template(device)
            spots.append((device, x, "top"))
            pmos_right = x + template.activ.right
            x += template.pitch
        if pmos and overflow:
            x = max(x, pmos_right + NWELL_OVER_P + NWELL_TO_N)
        for device in overflow:
            spots.append((device, x, "top"))
            x += self.template(device).pitch
        return spots

    # Place the top row mirrored so that gates and drains face the channel
    def place_rows(self, bottom, pmos, overflow):
        placed = []
        for device, x, row in self.positions(bottom, pmos, overflow):
            trans = db.Trans(x, 0) if row == "bottom" else db.Trans(db.Trans.M0, x, 0)
            placed.append(Placed(device, self.template(device), trans, row))
        return placed

    def signal_nets(self, device):
        return {device.drain, device.gate, device.source} - {self.substrate, self.well}

    def centres(self, placed):
        return {id(p.device): p.trans.disp.x + p.template.pitch // 2 for p in placed}

    def terminal_xs(self, placed):
        xs = {}
        for p in placed:
            for role in ("source", "drain", "gate"):
                net = getattr(p.device, role)
                if net in (self.substrate, self.well):
                    continue
                xs.setdefault(net, []).append(p.trans.disp.x + p.template.vias[role][0])
        return xs

    def span_weight(self, net):
        if not self.rails or net in self.rails:
            return 1.0
        return OTHER_NET_WEIGHT

    # Weighted signal spans plus a charge on the wider row, from positions alone
    def placement_cost(self, groups):
        lows, highs = {}, {}
        right = 0
        for device, x, row in self.positions(*groups):
            template = self.template(device)
            right = max(right, x + template.pitch)
            for role, net in (("source", device.source), ("drain", device.drain), ("gate", device.gate)):
                if net in (self.substrate, self.well):
                    continue
                at = x + template.vias[role][0]
                if net not in lows:
                    lows[net], highs[net] = at, at
                else:
                    lows[net], highs[net] = min(lows[net], at), max(highs[net], at)
        spans = sum((highs[net] - lows[net]) * self.span_weight(net) for net in lows)
        return spans + WIDTH_WEIGHT * right

    def order_by_mean(self, groups, placed):
        centre = self.centres(placed)
        xs = self.terminal_xs(placed)
        mean = {net: sum(v) / len(v) for net, v in xs.items()}

        def key(device):
            nets = self.signal_nets(device)
            if not nets:
                return centre[id(device)]
            return sum(mean[n] for n in nets) / len(nets)

        return [sorted(group, key=key) for group in groups]

    # Anneal the order of each row, and move NMOS between the bottom row and the overflow
    def anneal(self, groups):
        generator = random.Random(1)
        groups = [list(g) for g in groups]
        current = self.placement_cost(groups)
        best, best_cost = [list(g) for g in groups], current
        steps = PLACEMENT_STEPS
        for step in range(steps):
            temperature = 4000 * (1 - step / steps) + 5
            trial = [list(g) for g in groups]
            choice = generator.random()
            if choice < 0.2 and trial[1]:
                source, target = (0, 2) if generator.random() < 0.5 else (2, 0)
                if not trial[source] or len(trial[0]) < 2 and source == 0:
                    continue
                device = trial[source].pop(generator.randrange(len(trial[source])))
                trial[target].insert(generator.randrange(len(trial[target]) + 1), device)
            else:
                group = trial[generator.choice([k for k in range(3) if len(trial[k]) > 1] or [0])]
                if len(group) < 2:
                    continue
                i, j = generator.sample(range(len(group)), 2)
                if choice < 0.6:
                    group[i], group[j] = group[j], group[i]
                else:
                    group.insert(j, group.pop(i))
            trial_cost = self.placement_cost(trial)
            if trial_cost <= current or generator.random() < math.exp((current - trial_cost) / temperature):
                groups, current = trial, trial_cost
                if current < best_cost:
                    best, best_cost = [list(g) for g in groups], current
        return best

    def place(self):
        self.reserved = 0
        groups = list(self.split_rows())
        best_groups = groups
        placed = self.place_rows(*groups)
        best_cost = self.placement_cost(groups)
        for _ in range(12):
            groups = self.order_by_mean(groups, placed)
            placed = self.place_rows(*groups)
            cost = self.placement_cost(groups)
            if cost < best_cost:
                best_groups, best_cost = groups, cost
        best_groups = self.anneal(best_groups)
        self.placed = self.place_rows(*best_groups)
        self.has_pmos = any(d.kind == "pmos" for d in self.devices)

    # Name the supply band each source may join on Metal1: the ring below the bottom row,
    # the well tap strip above the PMOS row and the ring above the NMOS overflow
    def tie_of(self, p):
        if p.row == "bottom" and p.device.source == self.substrate:
            return "ring_bottom"
        if p.row == "top" and p.device.kind == "pmos" and p.device.source == self.well:
            return "tap"
        if p.row == "top" and p.device.kind == "nmos" and p.device.source == self.substrate:
            return "ring_top"
        return None

    def collect_nets(self):
        for p in self.placed:
            for role in ("source", "drain", "gate"):
                net = getattr(p.device, role)
                x, y = p.template.vias[role]
                point = p.trans * db.Point(x, y)
                tie = self.tie_of(p) if role == "source" else None
                self.nets.setdefault(net, Net(net)).terminals.append(Terminal(net, point.x, y, p.row, tie))
        self.ties = [p for p in self.placed if self.tie_of(p)]

        # Keep on the track only the supply terminals that no band reaches, and the tied one nearest to them
        for name, band in ((self.substrate, "ring"), (self.well, "ntap")):
            if name == self.well and not self.has_pmos:
                continue
            net = self.nets.setdefault(name, Net(name))
            loose = [t for t in net.terminals if t.tie is None]
            tied = [t for t in net.terminals if t.tie is not None]
            if not loose:
                net.terminals = tied[:1]
                continue
            if not tied:
                net.terminals = loose + [Terminal(name, self.reserved, None, band)]
                continue
            middle = sum(t.x for t in loose) / len(loose)
            net.terminals = loose + [min(tied, key=lambda t: abs(t.x - middle))]

    # Pack nets onto tracks, left edge first, with bottom-heavy nets low
    def assign_tracks(self):
        routed = [n for n in self.nets.values() if len(n.terminals) > 1]
        routed.sort(key=lambda n: n.span()[0])
        tracks = []
        for net in routed:
            left, right = net.span()
            for k, end in enumerate(tracks):
                if left >= end + SEGMENT_GAP:
                    net.track = k
                    tracks[k] = right
                    break
            else:
                net.track = len(tracks)
                tracks.append(right)
        groups = [[n for n in routed if n.track == k] for k in range(len(tracks))]

        def topness(group):
            terminals = [t for n in group for t in n.terminals]
            return sum(t.row in ("top", "ntap") for t in terminals) / len(terminals)

        order = sorted(range(len(groups)), key=lambda k: topness(groups[k]))
        for rank, k in enumerate(order):
            for net in groups[k]:
                net.track = rank
        self.track_count = len(tracks)
        self.spread_rails(routed)

    def rail_weight(self, net):
        if not self.rails:
            return 1.0
        return 1.0 if net.name in self.rails else 0.0

    # Move nets between tracks so that rails neither run beside other long tracks nor
    # climb far on their straps. The cost counts each rail's side of a neighbouring pair.
    def spread_rails(self, routed):
        count = len(routed)
        if count < 2 or not any(self.rail_weight(n) for n in routed):
            return
        spans = [n.span() for n in routed]
        weight = [self.rail_weight(n) for n in routed]
        overlap = [[0] * count for _ in range(count)]
        clash = [[False] * count for _ in range(count)]
        for i in range(count):
            for j in range(count):
                if i != j:
                    (la, ra), (lb, rb) = spans[i], spans[j]
                    overlap[i][j] = max(0, min(ra, rb) - max(la, lb)) * (weight[i] + weight[j])
                    clash[i][j] = not (la >= rb + SEGMENT_GAP or lb >= ra + SEGMENT_GAP)

        # Estimate each terminal's height in track pitches
        top_rise = (self.track_count - 1) + (STRAP_HALF + SEGMENT_GAP + max([t.high for t in self.top_templates()] or [0])) / TRACK_PITCH
        base = min([t.vias["source"][1] for t in self.bottom_templates()] or [0])
        levels = []
        for net in routed:
            heights = []
            for t in net.terminals:
                if t.row in ("bottom", "ring"):
                    heights.append(((t.y if t.y is not None else base - 400) - base) / TRACK_PITCH)
                else:
                    heights.append(top_rise - ((t.y if t.y is not None else 0) - base) / TRACK_PITCH)
            levels.append(heights)

        def strap_cost(i, k):
            return weight[i] * sum(abs(k - h) for h in levels[i]) * TRACK_PITCH * STRAP_SHARE

        def cost(state):
            total = 0.0
            for i in range(count):
                total += strap_cost(i, state[i])
                for j in range(i + 1, count):
                    gap = abs(state[i] - state[j])
                    if gap == 1:
                        total += overlap[i][j]
                    elif gap == 2:
                        total += overlap[i][j] * SECOND_NEIGHBOUR
            return total

        def fits(state, i, k):
            return all(not (state[j] == k and clash[i][j]) for j in range(count) if j != i)

        state = [n.track for n in routed]
        current = cost(state)
        best, best_cost = list(state), current
        generator = random.Random(1)
        steps = 30000
        for step in range(steps):
            temperature = 20000 * (1 - step / steps) + 1
            trial = list(state)
            if generator.random() < 0.7:
                i = generator.randrange(count)
                k = generator.randrange(self.track_count)
                if k == trial[i] or not fits(trial, i, k):
                    continue
                trial[i] = k
            else:
                a, b = generator.sample(range(self.track_count), 2)
                trial = [b if k == a else a if k == b else k for k in trial]
            trial_cost = cost(trial)
            if trial_cost < current or generator.random() < math.exp((current - trial_cost) / temperature):
                state, current = trial, trial_cost
                if current < best_cost:
                    best, best_cost = list(state), current
        for net, k in zip(routed, best):
            net.track = k

    def bottom_templates(self):
        return [p.template for p in self.placed if p.row == "bottom"]

    def top_templates(self):
        return [p.template for p in self.placed if p.row == "top"]

    def set_heights(self):
        bottom = self.bottom_templates()
        top = self.top_templates()
        lowest_via = min([t.vias["source"][1] for t in bottom] or [0])
        self.track_y0 = lowest_via
        track_last = self.track_y0 + (self.track_count - 1) * TRACK_PITCH
        bottom_high = max([t.vias["drain"][1] + BAR // 2 for t in bottom] or [0])
        bottom_activ = max([t.activ.top for t in bottom] or [0])
        top_high = max([t.high for t in top] or [0])
        top_metal = max([t.vias["drain"][1] + BAR // 2 for t in top] or [0])
        top_activ = max([t.activ.top for t in top] or [0])
        poly_high = max([t.vias["gate"][1] + POLY_PAD_HALF for t in bottom + top] or [0])
        top_via = max([max(y for _, y in t.vias.values()) for t in top] or [0])
        self.y_top = max(
            track_last + STRAP_HALF + SEGMENT_GAP + top_high,
            track_last + VIA_PAD + SEGMENT_GAP + top_via + VIA_PAD,
            bottom_high + 300 + top_metal,
            bottom_activ + NWELL_TO_N + top_activ + NWELL_OVER_P + 100,
            2 * poly_high + 300,
            bottom_activ + PSD_OVER_GATE + top_high,
        )
        self.y_top += (-self.y_top) % 10
        for p in self.placed:
            if p.row == "top":
                p.trans = db.Trans(db.Trans.M0, p.trans.disp.x, self.y_top)

    def track_y(self, net):
        return self.track_y0 + net.track * TRACK_PITCH

    def draw_devices(self):
        for p in self.placed:
            self.cell.insert(db.CellInstArray(p.template.cell.cell_index(), p.trans))
            for name, boxes in p.template.shapes.items():
                for shape in boxes:
                    self.insert(name, shape.transformed(p.trans))

    def draw_wells(self):
        top = [p for p in self.placed if p.row == "top" and p.device.kind == "pmos"]
        if not top:
            return
        y = self.y_top
        local_top = max(p.template.activ.top for p in top)
        local_bottom = min(p.template.activ.bottom for p in top)
        source_bar = min(p.template.vias["source"][1] for p in top) - BAR // 2
        left = min(p.trans.disp.x for p in top)
        right = max(p.trans.disp.x + p.template.activ.right for p in top)

        # Cover the PMOS row with one implant. It reaches over the gate contacts so that
        # no poly pad straddles its edge, and it closes the notches between devices.
        self.insert("psd", box(left - PSD_SIDE, y - (local_bottom - PSD_OVER_GATE),
                               right + PSD_SIDE, y - (local_top + PSD_OVER_GATE + 170)))

        # Draw the well tap strip beyond the sources
        tap_metal_top = source_bar - 200
        tap_centre = tap_metal_top - BAR // 2
        tap_left = self.reserved - VIA_PAD
        activ = box(tap_left, y - (tap_centre - 150), right, y - (tap_centre + 150))
        self.insert("activ", activ)
        self.insert("metal1", box(tap_left, y - tap_metal_top, right, y - (tap_metal_top - BAR)))
        for c in guard_ring.contacts(activ, True, 0):
            self.insert("cont", c)
        self.tap_via_y = y - tap_centre
        self.tap_metal = box(tap_left, y - tap_metal_top, right, y - (tap_metal_top - BAR))

        # Draw one well over the row and its tap
        self.insert("nwell", box(tap_left - NWELL_OVER_TAP, y - (tap_centre - 150 - NWELL_OVER_TAP),
                                 right + NWELL_OVER_P, y - (local_top + NWELL_OVER_P)))

    def strap(self, layer, x, y0, y1, grow_down):
        low, high = min(y0, y1) - VIA_PAD, max(y0, y1) + VIA_PAD
        if high - low < METAL_AREA_LENGTH:
            if grow_down:
                low = high - METAL_AREA_LENGTH
            else:
                high = low + METAL_AREA_LENGTH
        self.insert(layer, box(x - STRAP_HALF, low, x + STRAP_HALF, high))

    def stack(self, x, y):
        # Reach Metal4 through pads that run away from the channel
        self.insert("via1", via_box(x, y))
        self.insert("via2", via_box(x, y))
        self.insert("via3", via_box(x, y))
        pad = box(x - STRAP_HALF, y - VIA_PAD, x + STRAP_HALF, y - VIA_PAD + METAL_AREA_LENGTH)
        self.insert("metal2", pad)
        self.insert("metal3", pad)

    # Bottom-row straps rise on Metal2 and top-row straps drop on Metal4, so the rows never
    # share a strap layer and each row may use any x of its own.
    def draw_routes(self):
        for net in self.nets.values():
            if net.track < 0:
                continue
            ty = self.track_y(net)
            left, right = net.span()
            self.insert("metal3", box(left, ty - STRAP_HALF, right, ty + STRAP_HALF))
            for t in net.terminals:
                if t.row == "bottom":
                    self.insert("via1", via_box(t.x, t.y))
                    self.insert("via2", via_box(t.x, ty))
                    self.strap("metal2", t.x, t.y, ty, True)
                    t.label_at = (t.x, t.y)
                elif t.row == "top":
                    y = self.y_top - t.y
                    self.stack(t.x, y)
                    self.insert("via3", via_box(t.x, ty))
                    self.strap("metal4", t.x, y, ty, False)
                    t.label_at = (t.x, y)
                elif t.row == "ring":
                    y = self.ring["bottom"].center().y
                    self.insert("via1", via_box(t.x, y))
                    self.insert("via2", via_box(t.x, ty))
                    self.strap("metal2", t.x, y, ty, True)
                elif t.row == "ntap":
                    y = self.tap_via_y
                    self.stack(t.x, y)
                    self.insert("via3", via_box(t.x, ty))
                    self.strap("metal4", t.x, y, ty, False)

    def draw_ring(self):
        region = db.Region()
        for name in ("activ", "poly", "metal1", "psd"):
            region.insert(db.Region(self.cell.begin_shapes_rec(self.layer[name])))
        inner = region.bbox().enlarged(RING_MARGIN, RING_MARGIN)
        wells = db.Region(self.cell.begin_shapes_rec(self.layer["nwell"]))
        if not wells.is_empty():
            inner += wells.bbox().enlarged(RING_TO_NWELL, RING_TO_NWELL)
        inner.left = min(inner.left, self.reserved - VIA_PAD - RING_MARGIN)
        self.ring = guard_ring.draw(self.layout, self.cell, inner, RING_WIDTH, "ptap")
        self.outline = inner.enlarged(RING_WIDTH, RING_WIDTH)
        self.insert("boundary", self.outline)

    def draw_ties(self):
        for p in self.ties:
            bar = p.template.source_bar.transformed(p.trans)
            tie = self.tie_of(p)
            if tie == "ring_bottom":
                self.insert("metal1", box(bar.left, self.ring["bottom"].top, bar.right, bar.bottom))
            elif tie == "tap":
                self.insert("metal1", box(bar.left, bar.top, bar.right, self.tap_metal.bottom))
            else:
                self.insert("metal1", box(bar.left, bar.top, bar.right, self.ring["top"].bottom))

    def label_ports(self):
        for port in self.ports:
            if port == self.substrate:
                band = self.ring["bottom"]
                self.cell.shapes(self.layer["metal1_text"]).insert(db.Text(port, db.Trans(snap(band.center()))))
                continue
            if port == self.well and self.has_pmos:
                self.cell.shapes(self.layer["metal1_text"]).insert(db.Text(port, db.Trans(snap(self.tap_metal.center()))))
                continue
            net = self.nets.get(port)
            spots = [t for t in (net.terminals if net else []) if hasattr(t, "label_at")]
            if not spots:
                raise LayoutError(f"port {port} has no metal to label")
            spots.sort(key=lambda t: t.row != "bottom")
            x, y = spots[0].label_at
            self.cell.shapes(self.layer["metal2_text"]).insert(db.Text(port, db.Trans(x, y)))

    def build(self):
        self.check()
        self.place()
        self.collect_nets()
        self.assign_tracks()
        self.set_heights()
        self.draw_devices()
        self.draw_wells()
        self.draw_ring()
        self.draw_ties()
        self.draw_routes()
        self.label_ports()
        return self.outline
