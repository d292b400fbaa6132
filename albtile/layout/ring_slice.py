"""Ring slice layout."""

from dataclasses import dataclass, field

from albtile.layout import rows, spice
from albtile.netlist import MIRROR

CELL = "ring_slice"
RAIL_SPREAD = 3


@dataclass
class Slice:
    cell: object
    rows: object
    axis: int
    outline: object
    exits: dict = field(default_factory=dict)

    def columns(self):
        return sorted(x for points in self.exits.values() for x, _ in points)


# Draw the slice and bring each port up to Metal5. Edges name where a port's Metal5 runs: "top"
# or "bottom" to that side of the outline, None for a pad that the level above reaches. Exits to the
# facing edge keep near the axis. The rails' own nets run on to the axis like the shared ones, so that
# their exits can sit beside it.
def build(layout, netlist, edges, rails=(), facing="top", cell_name=CELL):
    ports, devices = spice.read(netlist, cell_name)
    cell = layout.create_cell(cell_name)
    # Each half takes a shared port to an exit of its own, which the level above joins, so that
    # only the rails and the shared internal nets crowd the tracks at the axis
    split = {name for name in ports if name not in MIRROR and name not in ("vdd", "vss")}
    drawn = rows.MirrorRowLayout(layout, cell, devices, ports, MIRROR, to_axis=rails, exit_edge=facing if rails else None,
                                 split=split, rails=rails, port_tracks=True)
    outline = drawn.build()
    result = Slice(cell, drawn, drawn.axis, outline)
    taken = []

    def keep(name, x, y, y_twin):
        image = 2 * drawn.axis - x
        result.exits[name] = [(x, y)]
        if y_twin is None:
            taken.append(x)
            return
        if MIRROR.get(name, name) != name:
            result.exits[MIRROR[name]] = [(image, y_twin)]
        else:
            result.exits[name].append((image, y_twin))
        taken.extend((x, image))

    # Give the axis to the shared net that spans the least of the half
    shared = [name for name in ports if name in drawn.reaching and name not in MIRROR and edges.get(name) == facing]
    reach = {name: drawn.axis - min(t.x for t in drawn.nets[name].terminals) for name in shared if drawn.nets.get(name)}
    first = min(reach, key=reach.get, default=None)
    if first is not None:
        keep(first, *drawn.mirrored_exit(first, facing, taken, drawn.axis, on_axis=True))

    # Place the rail exits next, nearest the axis, then the rest, those with the least room first
    def room(name):
        net = drawn.nets.get(name)
        return net.span()[1] - net.span()[0] if net and net.track >= 0 else 0

    sides = {name for name in ports if name in MIRROR and name.endswith("a")}
    inner = sorted((name for name in sides if name in rails), key=lambda name: (name not in drawn.crossing, name))
    rest = sides - set(inner) | {name for name in ports if name not in MIRROR} - {drawn.substrate, drawn.well, first}
    order = inner + sorted(rest, key=lambda name: (edges.get(name) != facing, room(name), name))
    apart = []
    for name in order:
        prefer = drawn.axis if edges.get(name) == facing else None
        keep(name, *drawn.mirrored_exit(name, edges.get(name), taken + (apart if name in inner else []), prefer))

        # Keep rail exits a few pitches apart, so that quiet exits may come between them
        if name in inner:
            for x, _ in result.exits[name] + result.exits.get(MIRROR[name], []):
                apart.extend(x + step * rows.TRACK_PITCH for step in range(1 - RAIL_SPREAD, RAIL_SPREAD))

        # Keep a free column on each side for every rail, nearest the axis, where the level above turns the rails
        if inner and name == inner[-1]:
            x = drawn.axis - rows.TRACK_PITCH // 2
            for _ in inner:
                while not all(abs(x - t) >= rows.TRACK_PITCH for t in taken):
                    x -= rows.EXIT_GRID
                taken.extend((x, 2 * drawn.axis - x))
    if drawn.well in ports:
        keep(drawn.well, *drawn.mirrored_supply_exit(edges.get(drawn.well), taken))
    return result
