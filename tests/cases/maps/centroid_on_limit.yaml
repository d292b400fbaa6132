# Segment A at 0.750 pitch (0.75 down)
name: on_limit
unit: current_cell
substrate: vss
ports: [tail, dump, bias, a, a_b, vss]
legend:
  "A": {nets: {tail: tail, dump: dump, gate: bias, select: a, select_bar: a_b, source: vss}}
  "D": {dummy: true, nets: {tail: vss, dump: vss, gate: vss, select: vss, select_bar: vss, source: vss}}
devices: {"A": 8, "D": 28}
grid: |
  D D D D D D
  D D D D D D
  D D D D D D
  A A A A A A
  D A D D A D
  D D D D D D
