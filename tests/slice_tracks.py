"""Slice tracks dump."""

# Run with klayout -zz -r tests/slice_tracks.py -rd netlist=... -rd out=...
import json
import sys
from pathlib import Path

sys.path.insert(0, root)

import klayout.db as db

from albtile.layout import ring_osc

# Draw the block and keep the low slice's rows
layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = ring_osc.Top(layout, netlist)
top.build()
drawn = top.slice["low"].rows

# Write each routed net's track and span, and the sets that decide them
nets = {name: {"track": net.track, "span": list(net.span()), "terminals": sorted(t.x for t in net.terminals)}
        for name, net in drawn.nets.items() if net.track >= 0}
Path(out).write_text(json.dumps({"axis": drawn.axis, "crossing": sorted(drawn.crossing), "reaching": sorted(drawn.reaching),
                                 "nets": nets}, indent=1))
print(f"slice_tracks: wrote {out}")
