# Segment A at 1.0 pitch, B at 0.5
name: worst_first
unit: current_cell
substrate: vss
ports: [tail, dump, bias, a, a_b, b, b_b, vss]
legend:
  "A": {nets: {tail: tail, dump: dump, gate: bias, select: a, select_bar: a_b, source: vss}}
  "B": {nets: {tail: tail, dump: dump, gate: bias, select: b, select_bar: b_b, source: vss}}
  "D": {dummy: true, nets: {tail: vss, dump: vss, gate: vss, select: vss, select_bar: vss, source: vss}}
devices: {"A": 1, "B": 2, "D": 22}
grid: |
  D D D D D
  D D D D D
  D B B A D
  D D D D D
  D D D D D
