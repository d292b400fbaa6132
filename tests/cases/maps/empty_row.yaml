# Grid with an empty row
name: small
unit: current_cell
substrate: vss
ports: [tail, dump, bias, a, a_b, b, b_b, vss]
tracks: {tail: 0.5, vss: 0.4}
legend:
  "A": {nets: {tail: tail, dump: dump, gate: bias, select: a, select_bar: a_b, source: vss}}
  "B": {nets: {tail: tail, dump: dump, gate: bias, select: b, select_bar: b_b, source: vss}}
  "D": {dummy: true, nets: {tail: vss, dump: vss, gate: vss, select: vss, select_bar: vss, source: vss}}
devices: {"A": 2, "B": 1, "D": 9}
grid: |
  D D D D
  D A B D

  D D A D
