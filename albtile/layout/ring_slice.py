"""Ring slice layout."""

from dataclasses import dataclass, field

from albtile.layout import rows, spice
from albtile.netlist import MIRROR

CELL = "ring_slice"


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
# or "bottom" to that side of the outline, None for a pad that the level above reaches.
def build(layout, netlist, edges, rails=()):
    ports, devices = spice.read(netlist, CELL)
    cell = layout.create_cell(CELL)
    drawn = rows.MirrorRowLayout(layout, cell, devices, ports, MIRROR, rails=rails, port_tracks=True)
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

    # Place the rail exits first, nearest the axis, then the rest
    sides = {name for name in ports if name in MIRROR and name.endswith("a")}
    order = sorted(sides, key=lambda name: (edges.get(name) != "top", name not in drawn.crossing, name))
    order += sorted(name for name in ports if name not in MIRROR and name not in (drawn.substrate, drawn.well))
    for name in order:
        prefer = drawn.axis if edges.get(name) == "top" else None
        keep(name, *drawn.mirrored_exit(name, edges.get(name), taken, prefer))
    if drawn.well in ports:
        keep(drawn.well, *drawn.mirrored_supply_exit(edges.get(drawn.well), taken))
    return result
