# Segment B in the legend but not in the grid
name: unplaced
unit: current_cell
substrate: vss
ports: [tail, dump, bias, a, a_b, b, b_b, vss]
legend:
  "A": {nets: {tail: tail, dump: dump, gate: bias, select: a, select_bar: a_b, source: vss}}
  "B": {nets: {tail: tail, dump: dump, gate: bias, select: b, select_bar: b_b, source: vss}}
  "D": {dummy: true, nets: {tail: vss, dump: vss, gate: vss, select: vss, select_bar: vss, source: vss}}
devices: {"A": 1, "B": 0, "D": 24}
grid: |
  D D D D D
  D D D D D
  D D A D D
  D D D D D
  D D D D D
