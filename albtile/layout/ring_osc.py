"""Ring oscillator layout."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import klayout.db as db

from albtile.layout import rows, spice

CELL = "ring_osc"

# Ring rails, kept short and apart
RAILS = ("y1", "y1b", "y2", "y2b")


def build(netlist, out):
    print(f"{CELL}: reading {netlist}")
    ports, devices = spice.read(netlist, CELL)

    # Draw the cell
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(CELL)
    outline = rows.RowLayout(layout, top, devices, ports, rails=RAILS).build()

    # Write the stream
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(out)
    width, height = outline.width() / 1000, outline.height() / 1000
    resistors = sum(d.kind == "rppd" for d in devices)
    print(f"{CELL}: wrote {out}, {len(devices) - resistors} transistors and {resistors} resistors, "
          f"{width:.2f} x {height:.2f} um = {width * height:.1f} um2")


if __name__ == "__main__":
    arguments = globals()
    try:
        build(arguments.get("netlist", f"build/netlist/{CELL}.spice"), arguments.get("out", f"build/gds/{CELL}.gds"))
    except (OSError, spice.NetlistError, rows.LayoutError) as error:
        print(f"{CELL}: error: {error}", file=sys.stderr)
        sys.exit(1)
