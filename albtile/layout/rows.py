"""Two-row device placement and channel routing."""

import math
import random
from dataclasses import dataclass, field

import klayout.db as db

from albtile import kit
from albtile.layout.geometry import box, snap, via_box
from albtile.primitives import guard_ring

# Design rules in nm
VIA = kit.VIA
VIA_HALF = VIA // 2
VIA_PAD = kit.VIA_PAD
VIA_SIDE = 105
STRAP = kit.STRAP
STRAP_HALF = STRAP // 2
TRACK_PITCH = kit.TRACK_PITCH
LABEL_GRID = 10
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
RESISTOR_SIDE = 100
SALBLOCK_TO_ACTIV = 200
SALBLOCK_SPACE = 420
METAL1_SPACE = 180
IMPLANT_SPACE = 310
NWELL_SPACE = 620

# Placement and track weights
STRAP_SHARE = 1.0
SECOND_NEIGHBOUR = 0.25
OTHER_NET_WEIGHT = 0.1
OTHER_TRACK_WEIGHT = 0.1
WIDTH_WEIGHT = 3.0
BRIDGE_CREDIT = 1000
PLACEMENT_STEPS = 40000
TRACK_STEPS = 60000
SPARE_TRACKS = 4
TRACK_COST = 0.2

# Metal5 exits and the mirror axis
PAD_LENGTH = METAL_AREA_LENGTH
METAL_SPACE = 210
EXIT_GRID = 10
AXIS_CLEAR = 20
EXIT_SHARE = 2


# Implant layers of each resistor kind, which abutted resistors of that kind share
RESISTOR_IMPLANTS = {"rppd": ("psd", "salblock", "extblock"), "rhigh": ("psd", "nsd", "salblock", "extblock")}


class LayoutError(Exception):
    pass


def is_resistor(kind):
    return kind in RESISTOR_IMPLANTS


@dataclass
class Template:
    kind: str
    cell: db.Cell
    shapes: dict
    vias: dict
    pitch: int
    activ: db.Box
    high: int
    metal_top: int
    poly_top: int
    reach: int
    source_bar: db.Box = None
    offset: db.Trans = field(default_factory=db.Trans)
    heads: dict = field(default_factory=dict)
    levels: dict = field(default_factory=dict)
    jog: db.Box = None
    abut_pitch: int = 0
    implants: dict = field(default_factory=dict)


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
    row: str
    tie: object = None
    placed: Placed = None
    local: tuple = None
    jog: db.Box = None

    def point(self):
        return self.placed.trans * db.Point(*self.local)


@dataclass
class Net:
    name: str
    terminals: list = field(default_factory=list)
    track: int = -1
    bounds: tuple = None

    def span(self):
        if self.bounds:
            return self.bounds
        xs = [t.x for t in self.terminals]
        left, right = min(xs) - VIA_PAD, max(xs) + VIA_PAD
        if right - left < METAL_AREA_LENGTH:
            right = left + METAL_AREA_LENGTH
        return left, right


def sorted_boxes(cell, layer):
    edges = {(b.left, b.bottom, b.right, b.top) for b in (shape.bbox() for shape in cell.shapes(layer).each())}
    return [db.Box(*edge) for edge in sorted(edges)]


def lowest_via(template):
    return min(y for _, y in template.vias.values())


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

    # Join the sources below. With an odd finger count the outer left column is a drain,
    # so that the drain strap rises far from the gate strap.
    sources = columns[1::2] if ng % 2 else columns[0::2]
    xs = sources[0].center().x
    y_source = bottom - BAR_GAP - BAR // 2
    shapes["metal1"].append(box(min(sources[0].left, xs - VIA_SIDE), bottom - BAR_GAP - BAR,
                                max(sources[-1].right, xs + VIA_SIDE), bottom - BAR_GAP))
    for column in sources:
        shapes["metal1"].append(box(column.left, bottom - BAR_GAP, column.right, column.bottom))

    # Join the drains above, reaching them from the column farthest from the gate contact
    drains = columns[0::2] if ng % 2 else columns[1::2]
    xd = max(drains[0].center().x, drains[0].left + VIA_SIDE)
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
    reach = activ.top + PSD_OVER_GATE + 170 if kind == "pmos" else activ.top
    return Template(kind, cell, shapes, vias, xg + DEVICE_GAP, activ, high, y_drain + BAR // 2, yg + POLY_PAD_HALF,
                    reach, source_bar)


# Stand the resistor upright with its near head towards the channel. The far head's via sits one
# strap pitch to the right of the near one, on a Metal1 jog, so that both straps pass the body.
def make_resistor_template(layout, kind, w, l, layers):
    params = {"w": f"{w:.4g}u", "l": f"{l:.4g}u"}
    cell = layout.create_cell(kind, "SG13_dev", params)
    if cell is None:
        raise LayoutError(f"the kit made no {kind} PCell for {params}")
    heads = sorted_boxes(cell, layers["metal1"])
    implants = {name: db.Region(cell.shapes(layers[name])).bbox() for name in RESISTOR_IMPLANTS[kind]}
    if len(heads) != 2 or any(b.empty() for b in implants.values()):
        raise LayoutError(f"the {kind} PCell for {params} is broken: {len(heads)} heads")
    keep = implants["psd"] + implants["salblock"] + implants["extblock"]
    offset = db.Trans(RESISTOR_SIDE - keep.left, -keep.bottom)
    far, near = sorted((b.transformed(offset) for b in heads), key=lambda b: b.bottom)
    keep = keep.transformed(offset)
    implants = {name: b.transformed(offset) for name, b in implants.items()}
    poly_top = db.Region(cell.shapes(layers["poly"])).bbox().transformed(offset).top

    # Grow the heads to a Via1 endcap, because the rhigh heads are shorter than the rppd ones
    near_via = near.center().x, near.center().y
    far_via = near_via[0] + TRACK_PITCH, far.center().y
    near = near + box(near.left, near_via[1] - VIA_PAD, near.right, near_via[1] + VIA_PAD)
    far = far + box(far.left, far_via[1] - VIA_PAD, far.right, far_via[1] + VIA_PAD)

    # Place the far head's jog
    jog = box(far.left, far.bottom, far_via[0] + VIA_SIDE, far.top)

    # Clear the next device's diffusion, Metal1 and strap, or abut the next resistor's implants
    pitch = max(keep.right + SALBLOCK_TO_ACTIV, jog.right + METAL1_SPACE, far_via[0] + STRAP_HALF + SEGMENT_GAP)
    abut = max(jog.right + METAL1_SPACE - far.left, far_via[0] + STRAP_HALF + SEGMENT_GAP - (near_via[0] - STRAP_HALF))
    pitch += (-pitch) % 10
    abut += (-abut) % 10
    high = max(near_via[1] + VIA_PAD, near.top)
    return Template(kind, cell, {"metal1": [near, far]}, {"near": near_via, "far": far_via}, pitch, keep, high, near.top, poly_top,
                    keep.top, offset=offset, heads={"near": near, "far": far}, jog=jog, abut_pitch=abut,
                    implants=implants)


def oriented(template, flipped):
    near, far = ("minus", "plus") if flipped else ("plus", "minus")
    return Template(**{**template.__dict__, "vias": {near: template.vias["near"], far: template.vias["far"]},
                       "levels": {near: "near", far: "far"}})


class RowLayout:
    overflow_first = False

    def __init__(self, layout, top_cell, devices, ports, substrate="vss", well="vdd", rails=(), port_tracks=False):
        self.layout = layout
        self.port_tracks = port_tracks
        self.rails = set(rails)
        self.cell = top_cell
        self.devices = devices
        self.ports = ports
        self.substrate = substrate
        self.well = well
        self.layer = {name: layout.layer(*number) for name, number in (
            ("activ", kit.ACTIV), ("poly", kit.GATPOLY), ("cont", kit.CONT), ("metal1", kit.METAL1),
            ("via1", kit.VIA1), ("metal2", kit.METAL2), ("via2", kit.VIA2), ("metal3", kit.METAL3),
            ("via3", kit.VIA3), ("metal4", kit.METAL4), ("via4", kit.VIA4), ("metal5", kit.METAL5), ("psd", kit.PSD), ("nsd", kit.NSD), ("nwell", kit.NWELL),
            ("salblock", kit.SALBLOCK), ("extblock", kit.EXTBLOCK),
            ("metal1_text", kit.METAL1_TEXT), ("metal2_text", kit.METAL2_TEXT), ("metal4_text", kit.METAL4_TEXT),
            ("boundary", kit.PR_BOUNDARY))}
        self.templates = {}
        self.placed = []
        self.nets = {}
        self.flipped = set()
        self.bridges = []
        self.bridged = set()

    def template(self, device):
        if is_resistor(device.kind):
            key = (device.kind, round(device.w, 4), round(device.l, 4))
            if key not in self.templates:
                base = make_resistor_template(self.layout, device.kind, device.w, device.l, self.layer)
                self.templates[key] = [oriented(base, False), oriented(base, True)]
            return self.templates[key][device.name in self.flipped]
        key = (device.kind, round(device.w, 4), round(device.l, 4), device.ng)
        if key not in self.templates:
            self.templates[key] = make_template(self.layout, device.kind, device.w, device.l, device.ng, self.layer)
        return self.templates[key]

    # Abut resistors of one kind and shape, and keep others a SalBlock space apart. An rppd and an
    # rhigh never abut, because rhigh needs its pSD and nSD identical.
    def step(self, left, right):
        a, b = self.template(left), self.template(right)
        if is_resistor(a.kind) and is_resistor(b.kind):
            if a.kind == b.kind and a.activ == b.activ:
                return a.abut_pitch
            return max(a.pitch, a.activ.right + SALBLOCK_SPACE - b.activ.left)
        return a.pitch

    def insert(self, name, shape):
        self.cell.shapes(self.layer[name]).insert(shape)

    def check(self):
        for device in self.devices:
            expected = self.well if device.kind == "pmos" else self.substrate
            if device.bulk != expected:
                raise LayoutError(f"{device.name}: bulk {device.bulk} cannot be drawn, only {expected}")
            if is_resistor(device.kind):
                if min(device.w, device.l) < 0.5:
                    raise LayoutError(f"{device.name}: an {device.kind} needs w and l of at least 0.5 um")
                continue
            if device.ng < 1:
                raise LayoutError(f"{device.name}: ng must be at least 1")
            finger = round(device.finger * 1000)
            if finger < 300 and finger % 10:
                raise LayoutError(f"{device.name}: a finger of {device.finger:g} um under 0.3 um must be a multiple of 10 nm")
        used = {net for d in self.devices for net in d.terminals.values()}
        for port in self.ports:
            if port not in used and port not in (self.substrate, self.well):
                raise LayoutError(f"port {port} reaches no device")

    # Split devices into a bottom substrate row and a top row of PMOS followed by the substrate overflow
    def split_rows(self):
        nmos = [d for d in self.devices if d.kind != "pmos"]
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

    # Lay out x positions: the bottom row, then the top row of PMOS and the substrate overflow
    def positions(self, bottom, pmos, overflow):
        start = self.reserved + 300
        spots = []
        x = start
        for k, device in enumerate(bottom):
            if k:
                x += self.step(bottom[k - 1], device)
            spots.append((device, x, "bottom"))
        x = start
        if self.overflow_first:
            return spots + self.overflow_then_pmos(x, pmos, overflow)
        pmos_right = None
        for device in pmos:
            template = self.template(device)
            spots.append((device, x, "top"))
            pmos_right = x + template.activ.right
            x += template.pitch
        if pmos and overflow:
            x = max(x, pmos_right + NWELL_OVER_P + NWELL_TO_N)
        for k, device in enumerate(overflow):
            if k:
                x += self.step(overflow[k - 1], device)
            spots.append((device, x, "top"))
        return spots

    # Top row with the substrate overflow first and the PMOS after it, clear of the well
    def overflow_then_pmos(self, x, pmos, overflow):
        spots = []
        nmos_right = None
        for k, device in enumerate(overflow):
            if k:
                x += self.step(overflow[k - 1], device)
            spots.append((device, x, "top"))
            nmos_right = x + self.template(device).pitch - DEVICE_GAP
        for k, device in enumerate(pmos):
            template = self.template(device)
            if k == 0 and nmos_right is not None:
                x = max(x + self.step(overflow[-1], device),
                        nmos_right + NWELL_TO_N + NWELL_OVER_P + NWELL_OVER_TAP - template.activ.left)
            elif k:
                x += self.template(pmos[k - 1]).pitch
            spots.append((device, x, "top"))
        return spots

    # Place the top row mirrored so that gates and drains face the channel, and line up the
    # bottom row's channel sides; set_heights lines up the top row once the tracks are known
    def place_rows(self, bottom, pmos, overflow):
        placed = []
        edge = max([self.template(d).high for d in bottom] or [0])
        for device, x, row in self.positions(bottom, pmos, overflow):
            template = self.template(device)
            trans = db.Trans(x, edge - template.high) if row == "bottom" else db.Trans(db.Trans.M0, x, 0)
            placed.append(Placed(device, template, trans, row))
        return placed

    def signal_nets(self, device):
        return set(device.terminals.values()) - {self.substrate, self.well}

    def centres(self, placed):
        return {id(p.device): p.trans.disp.x + p.template.pitch // 2 for p in placed}

    def terminal_xs(self, placed):
        xs = {}
        for p in placed:
            for role, net in p.device.terminals.items():
                if net in (self.substrate, self.well):
                    continue
                xs.setdefault(net, []).append(p.trans.disp.x + p.template.vias[role][0])
        return xs

    def span_weight(self, net):
        if not self.rails or net in self.rails:
            return 1.0
        return OTHER_NET_WEIGHT

    def track_weight(self, net):
        if not self.rails or net in self.rails:
            return 1.0
        return OTHER_TRACK_WEIGHT

    # Weighted signal spans plus a charge on the wider row, less a credit for each resistor bridge
    def placement_cost(self, groups):
        lows, highs = {}, {}
        right = 0
        bridges = 0
        previous = None
        for device, x, row in self.positions(*groups):
            template = self.template(device)
            right = max(right, x + template.pitch)
            if previous and previous[2] == row:
                bridges += len(self.shared_heads(previous[0], device, x - previous[1]))
            previous = device, x, row
            for role, net in device.terminals.items():
                if net in (self.substrate, self.well):
                    continue
                at = x + template.vias[role][0]
                if net not in lows:
                    lows[net], highs[net] = at, at
                else:
                    lows[net], highs[net] = min(lows[net], at), max(highs[net], at)
        return self.spread(lows, highs, right) + WIDTH_WEIGHT * right - BRIDGE_CREDIT * bridges

    def spread(self, lows, highs, right):
        return sum((highs[net] - lows[net]) * self.span_weight(net) for net in lows)

    # Name the roles of two abutted resistors whose heads share a net on one level
    def shared_heads(self, left, right, distance):
        if not is_resistor(left.kind) or left.kind != right.kind:
            return []
        a, b = self.template(left), self.template(right)
        if distance != a.abut_pitch or a.activ != b.activ:
            return []
        return [(role_a, role_b) for role_a, net in left.terminals.items() for role_b, other in right.terminals.items()
                if net == other and a.levels[role_a] == b.levels[role_b]]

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

    # Anneal the order of each row, turn resistors end for end, and move substrate devices
    # between the bottom row and the overflow
    def anneal(self, groups):
        generator = random.Random(1)
        resistors = sorted(d.name for d in self.devices if is_resistor(d.kind))
        groups = [list(g) for g in groups]
        current = self.placement_cost(groups)
        best, best_cost, best_flipped = [list(g) for g in groups], current, set(self.flipped)
        steps = PLACEMENT_STEPS
        for step in range(steps):
            temperature = 4000 * (1 - step / steps) + 5
            trial = [list(g) for g in groups]
            flipped = set(self.flipped)
            choice = generator.random()
            if resistors and choice < 0.1:
                self.flipped ^= {generator.choice(resistors)}
            elif choice < 0.2 and trial[1]:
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
                    best, best_cost, best_flipped = [list(g) for g in groups], current, set(self.flipped)
            else:
                self.flipped = flipped
        self.flipped = best_flipped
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
        self.join_resistors()

    # Join the heads that abutted resistors share on one level with a Metal1 bar, and keep
    # only the leftmost head of each joined group as a terminal
    def join_resistors(self):
        for a, b, distance in self.neighbours():
            for role_a, role_b in self.shared_heads(a.device, b.device, distance):
                self.bridges.append((a, role_a, distance))
                self.bridged.add((b.device.name, role_b))

    # Walk each row left to right, pair by pair
    def neighbours(self):
        for row in ("bottom", "top"):
            line = sorted((p for p in self.placed if p.row == row), key=lambda p: p.trans.disp.x)
            for a, b in zip(line, line[1:]):
                yield a, b, b.trans.disp.x - a.trans.disp.x

    # Name the supply band each source may join on Metal1: the ring below the bottom row,
    # the well tap strip above the PMOS row and the ring above the NMOS overflow
    def tie_of(self, p):
        if is_resistor(p.device.kind):
            return None
        if p.row == "bottom" and p.device.source == self.substrate:
            return "ring_bottom"
        if p.row == "top" and p.device.kind == "pmos" and p.device.source == self.well:
            return "tap"
        if p.row == "top" and p.device.kind == "nmos" and p.device.source == self.substrate:
            return "ring_top"
        return None

    def collect_nets(self):
        for p in self.placed:
            for role, net in p.device.terminals.items():
                if (p.device.name, role) in self.bridged:
                    continue
                x = p.trans.disp.x + p.template.vias[role][0]
                tie = self.tie_of(p) if role == "source" else None
                jog = p.template.jog if p.template.levels.get(role) == "far" else None
                terminal = Terminal(net, x, p.row, tie, p, p.template.vias[role], jog)
                self.nets.setdefault(net, Net(net)).terminals.append(terminal)
        bottom = [p.trans.disp.y + lowest_via(p.template) for p in self.placed if p.row == "bottom"]
        self.track_y0 = min(bottom or [0])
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
                net.terminals = loose + [Terminal(name, self.reserved, band)]
                continue
            middle = sum(t.x for t in loose) / len(loose)
            net.terminals = loose + [min(tied, key=lambda t: abs(t.x - middle))]

    # Pack nets onto tracks, left edge first, then try a few more tracks and keep the
    # arrangement with the least coupling, strap length and height
    def routed_nets(self):
        supplies = (self.substrate, self.well)
        return [n for n in self.nets.values() if len(n.terminals) > 1 or (
            self.port_tracks and n.terminals and n.name in self.ports and n.name not in supplies)]

    def assign_tracks(self):
        routed = self.routed_nets()
        routed.sort(key=lambda n: n.span()[0])
        ends = []
        packed = []
        for net in routed:
            left, right = net.span()
            for k, end in enumerate(ends):
                if left >= end + SEGMENT_GAP:
                    packed.append(k)
                    ends[k] = right
                    break
            else:
                packed.append(len(ends))
                ends.append(right)
        width = max([p.trans.disp.x + p.template.pitch for p in self.placed] or [0])
        best = None
        for count in range(len(ends), len(ends) + SPARE_TRACKS + 1):
            cost, tracks = self.arrange_tracks(routed, packed, count)
            cost += TRACK_COST * width * count
            if best is None or cost < best[0]:
                best = cost, tracks, count
        _, tracks, self.track_count = best
        for net, k in zip(routed, tracks):
            net.track = k

    # Anneal the track of each net on a fixed number of tracks. Neighbouring tracks cost
    # their common length and straps their length, both by the weight of the nets.
    def arrange_tracks(self, routed, packed, count):
        size = len(routed)
        if size < 2:
            return 0.0, list(packed)
        spans = [n.span() for n in routed]
        weight = [self.track_weight(n.name) for n in routed]
        coupled = [[] for _ in range(size)]
        clash = [set() for _ in range(size)]
        for i in range(size):
            for j in range(i + 1, size):
                (la, ra), (lb, rb) = spans[i], spans[j]
                common = min(ra, rb) - max(la, lb)
                if common > 0:
                    coupled[i].append((j, common * (weight[i] + weight[j])))
                    coupled[j].append((i, common * (weight[i] + weight[j])))
                if not (la >= rb + SEGMENT_GAP or lb >= ra + SEGMENT_GAP):
                    clash[i].add(j)
                    clash[j].add(i)

        # Estimate each terminal's height in track pitches
        top_rise = (count - 1) + (STRAP_HALF + SEGMENT_GAP) / TRACK_PITCH
        pmos = [t for t in self.top_templates() if t.kind == "pmos"]
        tap_rise = top_rise + (max([t.high - t.source_bar.bottom for t in pmos] or [0]) + 200 + BAR // 2) / TRACK_PITCH
        levels = []
        for net in routed:
            heights = []
            for t in net.terminals:
                if t.row == "bottom":
                    heights.append((t.point().y - self.track_y0) / TRACK_PITCH)
                elif t.row == "top":
                    heights.append(top_rise + (t.placed.template.high - t.local[1]) / TRACK_PITCH)
                elif t.row == "ring":
                    heights.append(-1.0)
                else:
                    heights.append(tap_rise)
            levels.append(heights + self.exit_heights(net, tap_rise))

        def near(gap):
            return 1.0 if gap == 1 else SECOND_NEIGHBOUR if gap == 2 else 0.0

        def own(i, k):
            straps = weight[i] * sum(abs(k - h) for h in levels[i]) * TRACK_PITCH * STRAP_SHARE
            return straps + sum(common * near(abs(k - state[j])) for j, common in coupled[i])

        def total():
            return sum(own(i, state[i]) for i in range(size)) - sum(
                common * near(abs(state[i] - state[j])) for i in range(size) for j, common in coupled[i]) / 2

        state = list(packed)
        members = [set() for _ in range(count)]
        for i, k in enumerate(state):
            members[k].add(i)
        current = total()
        best, best_cost = list(state), current
        generator = random.Random(1)
        steps = TRACK_STEPS
        for step in range(steps):
            temperature = 20000 * (1 - step / steps) + 1
            choice = generator.random()
            if choice < 0.6:
                i = generator.randrange(size)
                k = generator.randrange(count)
                old = state[i]
                if k == old or members[k] & clash[i]:
                    continue
                delta = own(i, k) - own(i, old)
                if delta < 0 or generator.random() < math.exp(-delta / temperature):
                    members[old].discard(i)
                    members[k].add(i)
                    state[i] = k
                    current += delta
            elif choice < 0.9:
                i, j = generator.sample(range(size), 2)
                a, b = state[i], state[j]
                if a == b or (members[b] - {j}) & clash[i] or (members[a] - {i}) & clash[j]:
                    continue
                before = own(i, a) + own(j, b)
                state[i], state[j] = b, a
                delta = own(i, b) + own(j, a) - before
                if delta < 0 or generator.random() < math.exp(-delta / temperature):
                    members[a] ^= {i, j}
                    members[b] ^= {i, j}
                    current += delta
                else:
                    state[i], state[j] = a, b
            else:
                a, b = generator.sample(range(count), 2) if count > 1 else (0, 0)
                if a == b:
                    continue
                trial = [b if k == a else a if k == b else k for k in state]
                saved, state = state, trial
                trial_cost = total()
                if trial_cost < current or generator.random() < math.exp((current - trial_cost) / temperature):
                    members[a], members[b] = members[b], members[a]
                    current = trial_cost
                else:
                    state = saved
            if current < best_cost - 1e-6:
                best, best_cost = list(state), current
        return best_cost, best

    # Heights in track pitches of the edges that a net leaves by, which its track should keep near
    def exit_heights(self, net, tap_rise):
        return []

    def bottom_templates(self):
        return [p.template for p in self.placed if p.row == "bottom"]

    def top_templates(self):
        return [p.template for p in self.placed if p.row == "top"]

    # Line up the top row's channel sides as low as the tracks and the bottom row allow
    def set_heights(self):
        bottom = [p for p in self.placed if p.row == "bottom"]
        top = self.top_templates()
        track_last = self.track_y0 + (self.track_count - 1) * TRACK_PITCH

        def below(value):
            return max([p.trans.disp.y + value(p.template) for p in bottom] or [0])

        def above(value):
            return min([t.high - value(t) for t in top] or [0])

        activ = below(lambda t: t.activ.top)
        near = max(
            track_last + STRAP_HALF + SEGMENT_GAP,
            track_last + VIA_PAD + SEGMENT_GAP + VIA_PAD - above(lambda t: max(y for _, y in t.vias.values())),
            below(lambda t: t.metal_top) + 300 - above(lambda t: t.metal_top),
            activ + NWELL_TO_N + NWELL_OVER_P + 100 - above(lambda t: t.activ.top),
            below(lambda t: t.poly_top) + 300 - above(lambda t: t.poly_top),
            activ + PSD_OVER_GATE,
        )

        # Keep resistor implants an EXTBlock space from the facing row's implants and diffusion
        if any(is_resistor(t.kind) for t in self.bottom_templates() + top):
            near = max(near, below(lambda t: t.reach) + IMPLANT_SPACE - above(lambda t: t.reach))
        near += (-near) % 10
        for p in self.placed:
            if p.row == "top":
                p.trans = db.Trans(db.Trans.M0, p.trans.disp.x, near + p.template.high)

    def track_y(self, net):
        return self.track_y0 + net.track * TRACK_PITCH

    def place_cell(self, cell, trans):
        self.cell.insert(db.CellInstArray(cell.cell_index(), trans))

    def draw_devices(self):
        for p in self.placed:
            self.place_cell(p.template.cell, p.trans * p.template.offset)
            for name, boxes in p.template.shapes.items():
                for shape in boxes:
                    self.insert(name, shape.transformed(p.trans))
        for p, role, distance in self.bridges:
            head = p.template.heads[p.template.levels[role]]
            self.insert("metal1", box(head.left, head.bottom, distance + head.right, head.top).transformed(p.trans))
        self.fill_implants()

    # Close the implant gaps between abutted resistors, which would break the space rules
    def fill_implants(self):
        for a, b, distance in self.neighbours():
            if not is_resistor(a.device.kind) or b.device.kind != a.device.kind or distance != a.template.abut_pitch:
                continue
            if a.template.activ != b.template.activ:
                continue
            for name, extent in a.template.implants.items():
                inner = a.template.cell.shapes(self.layer[name])
                right = min(s.bbox().transformed(a.template.offset).right for s in inner.each())
                left = max(s.bbox().transformed(a.template.offset).left for s in inner.each())
                gap = box(right, extent.bottom, distance + left, extent.top)
                self.insert(name, gap.transformed(a.trans))

    def draw_wells(self):
        top = [p for p in self.placed if p.row == "top" and p.device.kind == "pmos"]
        if not top:
            return
        near = min(p.trans.disp.y - p.template.activ.top for p in top)
        far = max(p.trans.disp.y - p.template.activ.bottom for p in top)
        source_far = max(p.trans.disp.y - p.template.source_bar.bottom for p in top)
        left = min(p.trans.disp.x for p in top)
        right = max(p.trans.disp.x + p.template.activ.right for p in top)

        # Cover the PMOS row with one implant. It reaches over the gate contacts so that
        # no poly pad straddles its edge, and it closes the notches between devices.
        self.insert("psd", box(left - PSD_SIDE, far + PSD_OVER_GATE, right + PSD_SIDE, near - (PSD_OVER_GATE + 170)))

        # Draw the well tap strip beyond the farthest sources
        tap_near = source_far + 200
        tap_centre = tap_near + BAR // 2
        tap_left = self.reserved - VIA_PAD
        if self.overflow_first:
            tap_left = left + min(p.template.activ.left for p in top) - NWELL_OVER_P + NWELL_OVER_TAP
            tap_left -= tap_left % EXIT_GRID + VIA_PAD % EXIT_GRID
        activ = box(tap_left, tap_centre - 150, right, tap_centre + 150)
        self.insert("activ", activ)
        self.tap_metal = box(tap_left, tap_near, right, tap_near + BAR)
        self.insert("metal1", self.tap_metal)
        for c in guard_ring.contacts(activ, True, 0):
            self.insert("cont", c)
        self.tap_via_y = tap_centre

        # Draw one well over the row and its tap
        self.well_box = box(tap_left - NWELL_OVER_TAP, tap_centre + 150 + NWELL_OVER_TAP, right + NWELL_OVER_P, near - NWELL_OVER_P)
        self.insert("nwell", self.well_box)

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
            if net.track >= 0:
                self.draw_net(net)

    def draw_net(self, net):
        ty = self.track_y(net)
        left, right = net.span()
        self.insert("metal3", box(left, ty - STRAP_HALF, right, ty + STRAP_HALF))
        for t in net.terminals:
            if t.jog is not None:
                self.insert("metal1", t.jog.transformed(t.placed.trans))
            if t.row == "bottom":
                y = t.point().y
                self.insert("via1", via_box(t.x, y))
                self.insert("via2", via_box(t.x, ty))
                self.strap("metal2", t.x, y, ty, True)
                t.label_at = (t.x, y)
            elif t.row == "top":
                y = t.point().y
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

    def ring_inner(self):
        region = db.Region()
        for name in ("activ", "poly", "metal1", "psd"):
            region.insert(db.Region(self.cell.begin_shapes_rec(self.layer[name])))
        inner = region.bbox().enlarged(RING_MARGIN, RING_MARGIN)
        wells = db.Region(self.cell.begin_shapes_rec(self.layer["nwell"]))
        if not wells.is_empty():
            inner += wells.bbox().enlarged(RING_TO_NWELL, RING_TO_NWELL)
        inner.left = min(inner.left, self.reserved - VIA_PAD - RING_MARGIN)
        return inner

    def draw_ring(self):
        inner = self.ring_inner()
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
                self.cell.shapes(self.layer["metal1_text"]).insert(db.Text(port, db.Trans(snap(band.center(), LABEL_GRID))))
                continue
            if port == self.well and self.has_pmos:
                self.cell.shapes(self.layer["metal1_text"]).insert(db.Text(port, db.Trans(snap(self.tap_metal.center(), LABEL_GRID))))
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

    # Find an x on a band where pads of the given layers fit, nearest to the preferred x. Each
    # band is (y, layers, mirrored); a mirrored band is tested at the image of x about the axis.
    def free_x(self, bands, low, high, avoid=(), prefer=None):
        blocked = []
        for y, layers, mirrored in bands:
            window = db.Region(box(-10 ** 8, y - PAD_LENGTH // 2 - METAL_SPACE, 10 ** 8, y + PAD_LENGTH // 2 + METAL_SPACE))
            for name in layers:
                for polygon in (db.Region(self.cell.begin_shapes_rec(self.layer[name])) & window).each():
                    left, right = polygon.bbox().left, polygon.bbox().right
                    if mirrored:
                        left, right = 2 * self.axis - right, 2 * self.axis - left
                    blocked.append((left - METAL_SPACE - STRAP_HALF, right + METAL_SPACE + STRAP_HALF))
        blocked += [(x - TRACK_PITCH, x + TRACK_PITCH) for x in avoid]
        prefer = low if prefer is None else prefer
        low += (-low) % EXIT_GRID
        spots = [x for x in range(low, high + 1, EXIT_GRID) if all(not (a < x < b) for a, b in blocked)]
        if not spots:
            return None
        return min(spots, key=lambda x: abs(x - prefer))

    # Via up to Metal5 from a Metal1, Metal3 or Metal4 level, with Metal5 run to an edge of the
    # outline, to the given height, or left as a pad
    def draw_exit(self, x, y, first, reach=None):
        order = ("metal1", "metal2", "metal3", "metal4")
        if first == "strap":
            self.insert("via4", via_box(x, y))
            order = ()
        for level in order[order.index(first):] if order else ():
            if level != first:
                self.insert(level, box(x - STRAP_HALF, y - PAD_LENGTH // 2, x + STRAP_HALF, y + PAD_LENGTH // 2))
            self.insert({"metal1": "via1", "metal2": "via2", "metal3": "via3", "metal4": "via4"}[level], via_box(x, y))
        low, high = y - PAD_LENGTH // 2, y + PAD_LENGTH // 2
        if reach is not None:
            low, high = min(low, reach), max(high, reach)
        self.insert("metal5", box(x - STRAP_HALF, low, x + STRAP_HALF, high))

    def edge_y(self, edge):
        return {"top": self.outline.top, "bottom": self.outline.bottom, None: None}[edge]

    # Bring a port up to Metal5 from its track
    def exit(self, name, edge=None, avoid=(), prefer=None):
        net = self.nets.get(name)
        if net is None or net.track < 0:
            raise LayoutError(f"port {name} has no track to leave by")
        y = self.track_y(net)
        left, right = net.span()
        x, first = self.exit_x(net.terminals, [(y, ("metal4",), False)], left + VIA_PAD, right - VIA_PAD, avoid, prefer)
        if x is None:
            raise LayoutError(f"port {name} finds no room for a Metal5 exit")
        self.draw_exit(x, y, first, self.edge_y(edge))
        return x, y

    # Leave from the top of a net's own Metal4 strap where one is clear of the other exits,
    # else from a Via3 and a Metal4 pad of its own. With a preferred x, a strap must be about as near
    # to it as the nearest free pad.
    def exit_x(self, terminals, bands, low, high, avoid, prefer):
        straps = [t.x for t in terminals if t.row == "top" and low - VIA_PAD <= t.x <= high + VIA_PAD]
        straps = [x for x in straps if all(abs(x - a) >= TRACK_PITCH for a in avoid)]
        free = self.free_x(bands, low, high, avoid, prefer)
        if straps:
            strap = min(straps, key=lambda x: abs(x - (low if prefer is None else prefer)))
            if prefer is None or free is None or abs(strap - prefer) <= abs(free - prefer) + TRACK_PITCH:
                return strap, "strap"
        return free, "metal3"

    # Bring the well tap up to Metal5
    def supply_exit(self, edge=None, avoid=(), prefer=None, high=None):
        if not self.has_pmos:
            raise LayoutError(f"{self.cell.name} has no well tap to leave by")
        y = self.tap_via_y
        high = self.tap_metal.right - STRAP_HALF if high is None else min(high, self.tap_metal.right - STRAP_HALF)
        x = self.free_x([(y, ("metal2", "metal3", "metal4"), False)], self.tap_metal.left + STRAP_HALF, high, avoid, prefer)
        if x is None:
            raise LayoutError(f"{self.cell.name}: the well tap finds no room for a Metal5 exit")
        self.draw_exit(x, y, "metal1", self.edge_y(edge))
        return x, y


def pair_devices(devices, mirror):
    """Pair each rail-a device with its rail-b twin and check that the twin is its mirror image."""
    named = {d.name: d for d in devices}
    pairs = []
    for device in devices:
        stem, side = device.name[:-1], device.name[-1:]
        if side not in ("a", "b"):
            raise LayoutError(f"{device.name}: a mirrored cell takes only devices named in a and b pairs")
        twin = named.get(stem + ("b" if side == "a" else "a"))
        if twin is None:
            raise LayoutError(f"{device.name} has no twin {stem}{'b' if side == 'a' else 'a'}")
        if side == "b":
            continue
        size = lambda d: (d.kind, d.bulk, round(d.w, 4), round(d.l, 4), getattr(d, "ng", 1))
        if size(device) != size(twin):
            raise LayoutError(f"{device.name} and {twin.name} differ in kind or size")
        image = {role: mirror.get(net, net) for role, net in device.terminals.items()}
        if image != twin.terminals:
            raise LayoutError(f"{twin.name} is not the mirror image of {device.name}: {twin.terminals} against {image}")
        pairs.append((device, twin))
    return pairs


class MirrorRowLayout(RowLayout):
    """Row layout of the rail-a devices, drawn a second time mirrored about a vertical axis for rail b."""

    # The PMOS go next to the axis, so that rail devices of either kind can sit beside it
    overflow_first = True

    def __init__(self, layout, top_cell, devices, ports, mirror, to_axis=(), exit_edge=None, split=(), **options):
        super().__init__(layout, top_cell, devices, ports, **options)
        self.exit_edge = exit_edge
        self.mirror = mirror
        self.everything = devices
        self.devices = [a for a, _ in pair_devices(devices, mirror)]
        self.mirroring = False
        self.axis = 0
        self.reflect = db.Trans()
        supplies = {self.substrate, self.well}
        half = {net for d in self.devices for net in d.terminals.values()} - supplies
        own = {net for net in mirror if net.endswith("a") and mirror[net].endswith("b")}
        self.crossing = {net for net in half if net in mirror and net not in own}
        self.crossing |= {mirror[net] for net in self.crossing}
        self.reaching = {net for net in half if net not in mirror and net not in split} | self.crossing

        # Own nets that run on to the axis too, stopping a space short of their image
        self.to_axis = {net for net in to_axis if net in half and net not in self.crossing}
        self.reaching |= self.to_axis

    def insert(self, name, shape):
        super().insert(name, shape)
        if self.mirroring:
            super().insert(name, shape.transformed(self.reflect))

    def place_cell(self, cell, trans):
        super().place_cell(cell, trans)
        if self.mirroring:
            super().place_cell(cell, self.reflect * trans)

    def check(self):
        half, self.devices = self.devices, self.everything
        try:
            super().check()
        finally:
            self.devices = half

    # Shared and crossing nets run on to the axis
    def spread(self, lows, highs, right):
        return sum(((right if net in self.reaching else highs[net]) - lows[net]) * self.span_weight(net) for net in lows)

    # Put the axis past the half's devices and own tracks, so that each meets its image a space apart
    def set_axis(self):
        edge = max(p.trans.disp.x + p.template.pitch for p in self.placed) + AXIS_CLEAR
        for net in self.nets.values():
            if net.terminals and net.name not in self.reaching:
                edge = max(edge, net.span()[1] + SEGMENT_GAP // 2)
        self.axis = edge + (-edge) % kit.GRID
        self.reflect = db.Trans(db.Trans.M90, 2 * self.axis, 0)

    # A crossing pair holds two tracks over the half, from the leftmost terminal of either to the axis
    def routed_nets(self):
        routed = super().routed_nets()
        for net in self.nets.values():
            if net.name in self.reaching and net.terminals:
                group = self.crossing if net.name in self.crossing else {net.name}
                left = min(t.x for name in group for t in self.nets.get(name, Net(name)).terminals) - VIA_PAD
                net.bounds = (left, self.axis - SEGMENT_GAP // 2 if net.name in self.to_axis else self.axis)
                if net not in routed:
                    routed.append(net)
        for name in self.crossing:
            if name not in self.nets:
                self.nets[name] = Net(name)
        return routed

    def image(self, terminal):
        placed = terminal.placed and Placed(terminal.placed.device, terminal.placed.template,
                                            self.reflect * terminal.placed.trans, terminal.row)
        return Terminal(self.mirror.get(terminal.net, terminal.net), 2 * self.axis - terminal.x, terminal.row,
                        terminal.tie, placed, terminal.local, terminal.jog)

    # A crossing net joins its own half's terminals and the images of its twin's
    def whole(self, name):
        net = self.nets[name]
        twin = self.nets.get(self.mirror[name], Net(name))
        return Net(name, list(net.terminals) + [self.image(t) for t in twin.terminals], net.track)

    def draw_routes(self):
        self.mirroring = True
        for net in self.nets.values():
            if net.track >= 0 and net.name not in self.crossing:
                self.draw_net(net)
        self.mirroring = False
        for name in sorted(self.crossing):
            if self.nets[name].track >= 0:
                self.draw_net(self.whole(name))

    # The rails leave by one edge in both slices, so their tracks count that Metal5 run twice. The
    # crossing pairs are left out, because a pair on tracks far apart has straps of unequal length.
    def exit_heights(self, net, tap_rise):
        if self.exit_edge is None or net.name not in self.to_axis:
            return []
        return [-1.0 if self.exit_edge == "bottom" else tap_rise + 1.0] * EXIT_SHARE

    # Run the well on to the axis when it would stop short of its image by less than a well space
    def draw_wells(self):
        super().draw_wells()
        well = getattr(self, "well_box", None)
        if well is not None and 2 * (self.axis - well.right) < NWELL_SPACE:
            self.insert("nwell", box(well.right, well.bottom, self.axis, well.top))

    def ring_inner(self):
        inner = super().ring_inner()
        left = min(inner.left, 2 * self.axis - inner.right)
        return db.Box(left, inner.bottom, 2 * self.axis - left, inner.top)

    def label_ports(self):
        pass

    def build(self):
        self.check()
        self.place()
        self.collect_nets()
        self.set_axis()
        self.assign_tracks()
        self.set_heights()
        self.mirroring = True
        self.draw_devices()
        self.draw_wells()
        self.mirroring = False
        self.draw_ring()
        self.mirroring = True
        self.draw_ties()
        self.draw_routes()
        self.mirroring = False
        return self.outline

    # Exits of a net and its image. A crossing pair leaves at mirror-image x from its two tracks,
    # and both Metal5 runs start at the lower track so that they have one length.
    def mirrored_exit(self, name, edge=None, avoid=(), prefer=None, on_axis=False):
        limit = self.axis - TRACK_PITCH // 2
        if name in self.crossing:
            net, twin = self.nets[name], self.nets[self.mirror[name]]
            if net.track < 0 or twin.track < 0:
                raise LayoutError(f"port {name} has no track to leave by")
            y, y_twin = self.track_y(net), self.track_y(twin)
            left = max(self.whole(name).span()[0], 2 * self.axis - self.whole(twin.name).span()[1]) + VIA_PAD
            own = [t for t in self.whole(name).terminals if t.x < self.axis]
            x, first = self.exit_x(own, [(y, ("metal4",), False), (y_twin, ("metal4",), True)], left, limit, avoid, prefer)
            if x is None:
                raise LayoutError(f"port {name} finds no room for a Metal5 exit")
            reach = self.edge_y(edge)
            foot = min(y, y_twin) if edge == "top" else max(y, y_twin)
            self.draw_exit(x, y, first, reach)
            self.draw_exit(2 * self.axis - x, y_twin, first, reach)
            if reach is not None:
                self.insert("metal5", box(x - STRAP_HALF, foot - PAD_LENGTH // 2 if edge == "top" else foot + PAD_LENGTH // 2,
                                          x + STRAP_HALF, reach))
                self.insert("metal5", box(2 * self.axis - x - STRAP_HALF, foot - PAD_LENGTH // 2 if edge == "top" else foot + PAD_LENGTH // 2,
                                          2 * self.axis - x + STRAP_HALF, reach))
            return x, y, y_twin
        net = self.nets.get(name)
        if net is None or net.track < 0:
            raise LayoutError(f"port {name} has no track to leave by")
        y = self.track_y(net)
        left, right = net.span()
        shared = name in self.reaching and name not in self.to_axis
        axis_free = shared and self.free_x([(y, ("metal4",), False)], self.axis, self.axis, avoid) == self.axis
        x = None

        # Check the image's pad too: the crossing pairs' straps are no mirror images of each other
        bands = [(y, ("metal4",), False), (y, ("metal4",), True)]
        if not (on_axis and axis_free):
            x, first = self.exit_x(net.terminals, bands, left + VIA_PAD, min(right - VIA_PAD, limit), avoid, prefer)

        # A shared net may leave once, on the axis
        if x is None and axis_free:
            self.draw_exit(self.axis, y, "metal3", self.edge_y(edge))
            return self.axis, y, None
        if x is None:
            raise LayoutError(f"port {name} finds no room for a Metal5 exit")
        self.mirroring = True
        self.draw_exit(x, y, first, self.edge_y(edge))
        self.mirroring = False
        return x, y, y

    def mirrored_supply_exit(self, edge=None, avoid=(), prefer=None):
        self.mirroring = True
        try:
            x, y = self.supply_exit(edge, avoid, prefer, self.axis - TRACK_PITCH // 2)
        finally:
            self.mirroring = False
        return x, y, y
