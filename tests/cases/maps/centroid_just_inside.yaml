# Segment A at 0.729 pitch (0.625 down, 0.375 right)
name: just_inside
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
  D D D D A D
  A A A A A A
  D D D D D D
  D D D D A D
