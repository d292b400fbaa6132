# hbt_pair: common-centroid npn13G2 pair

hbt_pair is the DCA's differential pair. It is one row of npn13G2 devices from the kit's SG13_dev PCell, with the two sides interleaved A B B A and a dummy at each row end, inside a ptap guard ring. The sizing (doc/dca_sizing.md) sets four instances of Nx=3 a side, so the row is D A B B A A B B A D.

## Build and check

You build the cell with `make netlist gds`. albtile/netlist.py writes the schematic from the sizing file, and albtile/primitives/hbt_pair.py draws it under `klayout -zz -r`. The generator reads the instance count and Nx from the schematic, and refuses an odd or unequal count, a device other than npn13G2 and a bulk other than vss. `make structure` runs the structure check on the built cell, and `signoff run signoff/emitter.toml` runs DRC, LVS, extraction and the pair bench.

Neighbouring devices share one wall of the PCells' own substrate rings, at a pitch of 9.5 um for Nx=3, and the guard ring lies on the outer walls and gives them contacts. c1, c2, b1 and b2 each run on a Metal3 track that spans the row. Side A takes the outer collector track and the inner base track and side B the reverse, so each side has one long and one short riser. The emitters are joined on Metal2. Each dummy has its collector and base tied to the ring on Metal1 and its emitter on Metal2.

| item | value |
|---|---|
| devices | 8 npn13G2 with Nx=3, and 2 dummies |
| size | 95.90 x 7.11 um, 681.8 um2 |

The size is what `make gds` printed for this release.

## Ports

| port | function |
|---|---|
| c1, c2 | collectors of sides A and B |
| b1, b2 | bases of sides A and B |
| e | common emitter, to the DAC tail |
| vss | guard ring and dummies |

## Guard ring

albtile/primitives/guard_ring.py draws a closed ptap (substrate) or ntap (n-well) ring of a given width around any box, with klayout.db, and refuses a box too small for the implant or the well to close. The sizes that tests/test_guard_ring.py draws are listed once, in albtile/primitives/ring_sheet.py, which draws every one of them on the test structure guard_rings with one rppd for LVS. guard_rings is a cell of signoff/emitter.toml, so every sign-off run holds each test size to the kit's DRC.

| kind | inner box and ring width (um) |
|---|---|
| ptap | 1.0 x 1.0, 0.4; 4.0 x 2.0, 0.4; 12.0 x 1.5, 0.5; 3.0 x 8.0, 0.6 |
| ntap | 1.5 x 1.5, 0.4; 4.0 x 2.0, 0.4; 12.0 x 1.5, 0.5; 3.0 x 8.0, 0.6 |

## Structure check

`python3 -m albtile.checks.structure GDS --cell hbt_pair` reads a built GDS with klayout.db. It finds each HBT as a TRANS shape holding an emitter window, and its terminals as the kit's LVS rules define them. It then fails the cell, with one line each, where:

| finding | message |
|---|---|
| no tap loop holds every HBT of the row, or a side of the loop has a break, no contact or no Metal1 | `structure: hbt_pair: no closed guard ring around the HBT pair` |
| the HBT at a row end does not have its collector, base and emitter on one net that reaches the ring | `structure: hbt_pair: no dummy at the left row end` (or right) |
| the file is missing, empty or unreadable, the cell is absent, fewer than three HBTs, or the HBTs are not in one row | a line naming the reason |

It exits 0 only when every named cell passes. Two planted faults in signoff/emitter.toml hold it to that. guard_ring_missing draws the pair without its ring, and dummies_missing leaves out the end devices. The test cases in tests/test_structure.py include a one-grid gap on each side of a ring.

## Offset

The pair bench (benches/pair.sp) holds both collectors at the balanced drop below vcc, sets the tail to the nominal full scale and the bases to the sized bias, and moves the bases apart until the collector currents are equal. It prints the base difference as offset_mv. The pair_offset row takes 3 sigma of 30 fixed-seed samples at tt on the extracted cell.

| source | 3 sigma offset (mV) |
|---|---|
| hand calculation (doc/dca_sizing.md) | 8.33 |
| `signoff sim signoff/emitter.toml pair --schematic`, 30 samples at tt | 9.10 |
| `signoff run signoff/emitter.toml`, extracted cell, 30 samples at tt | 8.03 |

The stretch row asks 10 mV. The schematic and extracted figures differ by 1.07 mV. The extraction holds capacitance only, which does not move a DC offset, so the samples themselves must differ between the two netlists. The cause was not traced. tests/test_pair_bench.py runs the deck on a pair with three instances on one side and four on the other, in both orders. It checks the sign and that the offset lies within 20 % of the hand calculation (11.9 mV).
