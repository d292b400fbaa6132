# Segment A at 0.5 pitch, B at 1.0
name: worst_second
unit: current_cell
substrate: vss
ports: [tail, dump, bias, a, a_b, b, b_b, vss]
legend:
  "A": {nets: {tail: tail, dump: dump, gate: bias, select: a, select_bar: a_b, source: vss}}
  "B": {nets: {tail: tail, dump: dump, gate: bias, select: b, select_bar: b_b, source: vss}}
  "D": {dummy: true, nets: {tail: vss, dump: vss, gate: vss, select: vss, select_bar: vss, source: vss}}
devices: {"A": 2, "B": 1, "D": 22}
grid: |
  D D D D D
  D D D D D
  D A A B D
  D D D D D
  D D D D D
