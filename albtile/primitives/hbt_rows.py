"""Common-centroid HBT rows."""

from dataclasses import dataclass

MODEL = "npn13G2"
NX_MAX = 10

# Pitch of abutted npn13G2 PCells, which share one wall of their substrate rings
PITCH_BASE_NM = 3950
PITCH_PER_EMITTER_NM = 1850

# A row longer than this is split into two mirror-image rows
ROW_LENGTH_MAX_NM = 130000


class ArrangementError(ValueError):
    pass


@dataclass(frozen=True)
class Kind:
    cell: str
    noun: str
    collectors: tuple
    phases_per_collector: int


KINDS = {
    "hbt_pair": Kind("hbt_pair", "side", ("c1", "c2"), 1),
    "doubler": Kind("doubler", "phase", ("outp", "outn"), 2),
}


@dataclass(frozen=True)
class Phase:
    collector: str
    base: str


@dataclass
class Slot:
    device: object
    phase: int
    collector_track: int
    base_track: int

    @property
    def dummy(self):
        return self.phase is None


@dataclass
class Arrangement:
    kind: Kind
    phases: list
    rows: list
    collector_stack: list
    base_stack: list
    emitter: str
    nx: int


def pitch_nm(nx):
    return PITCH_BASE_NM + PITCH_PER_EMITTER_NM * nx


def row_count(phases, count, nx, noun="phase"):
    """Rows needed for `phases` phases of `count` devices each, with a dummy at each row end."""
    for name, number in (("count", count), ("Nx", nx)):
        if isinstance(number, bool) or not isinstance(number, int):
            raise ArrangementError(f"{name} {number!r} is not a whole number")
    if not 1 <= nx <= NX_MAX:
        raise ArrangementError(f"Nx must lie between 1 and {NX_MAX}, the PCell's range, not {nx}")
    if count < 2 or count % 2:
        raise ArrangementError(f"{count} devices per {noun}; a common centroid needs an even count of at least 2")
    length = (phases * count + 2) * pitch_nm(nx)
    if length <= ROW_LENGTH_MAX_NM:
        return 1
    if count % 4:
        raise ArrangementError(f"{count} devices per {noun} make a row of {length / 1000:.1f} um, longer than "
                               f"{ROW_LENGTH_MAX_NM // 1000} um, and two common-centroid rows need a multiple of 4")
    return 2


def order(phases, count, rows):
    """Phase index of every place, row by row, with None for the dummy at each row end.

    Every row is blocks of A B C D D C B A, so each phase's centroid is the row's middle. A second row
    is the first one's mirror image about the channel between them and holds the same order."""
    block = list(range(phases)) + list(reversed(range(phases)))
    return [[None] + block * (count // rows // 2) + [None] for _ in range(rows)]


def stack(nets):
    """Track order of a mirror-symmetric stack, index 0 next to the bars."""
    return list(nets) + list(reversed(nets))


def tracks(row, phases, collectors, bases, first=0):
    """Collector and base track index of every place of a row.

    The instances of a net alternate between its near and far track, so every phase has the same riser
    total and crosses each other net's tracks equally often. A second row starts on the far track (first=1),
    so the two devices of a column meet at one track of the base stack that the rows share."""
    used = {}
    places = []
    for phase in row:
        if phase is None:
            places.append((None, None))
            continue
        pair = []
        for nets, net in ((collectors, phases[phase].collector), (bases, phases[phase].base)):
            near = nets.index(net)
            count = used.get(net, first)
            used[net] = count + 1
            pair.append(near if count % 2 == 0 else 2 * len(nets) - 1 - near)
        places.append(tuple(pair))
    return places


def find_phases(actives, kind, ports):
    """The cell's phases, collectors in the kind's order and bases in port order."""
    phases = []
    for collector in kind.collectors:
        bases = sorted({d.base for d in actives if d.collector == collector},
                       key=lambda net: (ports.index(net) if net in ports else len(ports), net))
        if len(bases) > kind.phases_per_collector:
            if kind.phases_per_collector == 1:
                raise ArrangementError(f"{kind.noun} {collector} has more than one base net: {' '.join(bases)}")
            raise ArrangementError(f"{collector} has {len(bases)} base nets ({' '.join(bases)}); {kind.cell} takes "
                                   f"{kind.phases_per_collector} {kind.noun}s on each collector")
        if len(bases) < kind.phases_per_collector:
            named = f" ({' '.join(bases)})" if bases else ""
            raise ArrangementError(f"{collector} has {len(bases)} of its {kind.phases_per_collector} {kind.noun}s{named}, "
                                   f"so a {kind.noun} is missing")
        phases += [Phase(collector, base) for base in bases]
    return phases


def arrange(devices, kind, ports=(), substrate="vss"):
    """Check the devices of a cell and place them in common-centroid rows."""
    ports = list(ports)
    for device in devices:
        if device.kind != MODEL:
            raise ArrangementError(f"{device.name}: {kind.cell} draws only {MODEL}, not {device.kind}")
        if device.bulk != substrate:
            raise ArrangementError(f"{device.name}: bulk {device.bulk} cannot be drawn, only {substrate}")

    # Sort into dummies and phases
    dummies = [d for d in devices if set(d.terminals.values()) == {substrate}]
    actives = [d for d in devices if d not in dummies]
    stray = [d.name for d in actives if d.collector not in kind.collectors]
    if stray:
        raise ArrangementError(f"{' '.join(stray)}: collector is neither {' nor '.join(kind.collectors)}, "
                               f"nor a dummy on {substrate}")
    phases = find_phases(actives, kind, ports)
    bases = [phase.base for phase in phases]
    if len(set(bases)) != len(bases):
        raise ArrangementError(f"{kind.noun}s share a base net: {' '.join(bases)}")
    members = [[d for d in actives if d.collector == p.collector and d.base == p.base] for p in phases]

    # Check the counts and the rows they need
    counts = [len(member) for member in members]
    if len(set(counts)) != 1:
        listed = ", ".join(f"{count} on {phase.base}" for count, phase in zip(counts, phases))
        raise ArrangementError(f"unequal {kind.noun}s: {listed}")
    sizes = {d.nx for d in devices}
    if len(sizes) != 1:
        raise ArrangementError(f"all devices need one Nx, not {' '.join(map(str, sorted(sizes)))}")
    nx = sizes.pop()
    rows = row_count(len(phases), counts[0], nx, kind.noun)
    if len(dummies) != 2 * rows:
        raise ArrangementError(f"{len(dummies)} dummies; {'each' if rows > 1 else 'the'} row needs one at each end, "
                               f"{2 * rows} in all")

    # Check the emitter and that no two terminals share a net
    emitters = {d.emitter for d in actives}
    if len(emitters) != 1 or substrate in emitters:
        raise ArrangementError(f"the {kind.noun}s need one common emitter net other than {substrate}, "
                               f"not {' '.join(sorted(emitters))}")
    emitter = emitters.pop()
    nets = [*kind.collectors, *bases, emitter, substrate]
    if len(set(nets)) != len(nets):
        raise ArrangementError(f"collectors, bases, emitter and {substrate} must be apart, not {' '.join(nets)}")

    # Place the devices in netlist order
    collector_stack, base_stack = stack(kind.collectors), stack(bases)
    placed = []
    for number, row in enumerate(order(len(phases), counts[0], rows)):
        places = tracks(row, phases, list(kind.collectors), bases, number % 2)
        slots = []
        for phase, (collector_track, base_track) in zip(row, places):
            device = dummies.pop(0) if phase is None else members[phase].pop(0)
            slots.append(Slot(device, phase, collector_track, base_track))
        placed.append(slots)
    return Arrangement(kind, phases, placed, collector_stack, base_stack, emitter, nx)
