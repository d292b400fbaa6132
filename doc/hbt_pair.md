# hbt_pair: common-centroid npn13G2 pair

hbt_pair is the DCA's differential pair. It is one row of npn13G2 devices from the kit's SG13_dev PCell, with the two sides interleaved A B B A and a dummy at each row end, inside a ptap guard ring. The sizing (doc/dca_sizing.md) sets four instances of Nx=3 a side, so the row is D A B B A A B B A D.

## Build and check

You build the cell with `make netlist gds`. albtile/netlist.py writes the schematic from the sizing file in the row order of the layout, and albtile/primitives/hbt_pair.py draws it under `klayout -zz -r`. The same generator draws the doubler (doc/doubler.md), and albtile/primitives/hbt_rows.py plans the rows and tracks of both cells without KLayout. The generator reads the instance count and Nx from the schematic, and refuses an odd or unequal count, a device other than npn13G2 and a bulk other than vss. `make structure` runs the structure check on the built cells, and `signoff run signoff/emitter.toml` runs DRC, LVS, extraction and the pair bench.

Neighbouring devices share one wall of the PCells' own substrate rings, at a pitch of 9.5 um for Nx=3, and the guard ring lies on the outer walls and gives them contacts. The emitters are joined on Metal2. Each dummy has its collector and base tied outwards to the ring's end side on Metal1 and its emitter on Metal2.

Every collector and base net has two Metal3 tracks that span the row, placed mirror-symmetrically in the stack: c1 c2 c2 c1 above the row and b1 b2 b2 b1 below it, read outwards from the device bars. The instances of a net take its near and its far track in turn along the row. Each side therefore has the same riser total and crosses the other side's tracks as often as the other side crosses its own. The two tracks of a net are joined on Metal2 at both row ends, in the gap between the end dummy and its neighbour.

The extracted pair is not balanced in capacitance, because c1 and b1 hold the innermost and outermost tracks of their stacks. b1's outer track lies over the guard ring's bottom side, and the innermost tracks couple across the row. `signoff run signoff/emitter.toml --only drc,lvs,pex` gave these couplings (fF):

| side | base to vss | collector to vss | base to own collector | base to e | collector to e |
|---|---|---|---|---|---|
| A (b1, c1) | 5.68 | 5.91 | 1.24 | 3.33 | 2.97 |
| B (b2, c2) | 2.46 | 2.84 | 0.20 | 2.12 | 2.02 |

The drawing before this track order was unbalanced as well, the other way round (b1 1.97 and b2 4.05 fF to vss). The offset bench runs at DC, and its figure on the new extracted cell is unchanged (Offset, below).

A row that would be longer than 130 um is split into two rows, the second the mirror image of the first about a base channel that both share (see doc/doubler.md). Each side then needs a multiple of 4 instances, so the generator refuses, for example, six a side of Nx=3, whose one row would be 133 um long. The kit's DRC, LVS and the structure check passed on pairs of 4 a side of Nx=1 in one row, and of 8 a side of Nx=3 and 4 a side of Nx=10 in two rows. The rows of the last are 135.6 um long, because at most two rows are drawn.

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

`python3 -m albtile.checks.structure GDS --cell hbt_pair` reads a built GDS with klayout.db, and `make structure` runs it on hbt_pair and on the doubler. It finds each HBT as a TRANS shape holding an emitter window, and its terminals as the kit's LVS rules define them. It groups the HBTs into rows that each share one horizontal (or vertical) line. It then fails the cell, with one line each, where:

| finding | message |
|---|---|
| no tap loop holds every HBT of every row, or a side of the loop has a break, no contact or no Metal1 | `structure: hbt_pair: no closed guard ring around the HBTs` |
| the HBT at a row end does not have its collector, base and emitter on one net that reaches the ring | `structure: hbt_pair: no dummy at the left row end` (or right), or, in a cell of several rows, `no dummy at the left end of the row at y = 0.225 um` |
| the file is missing, empty or unreadable, the cell is absent, fewer than three HBTs, the HBTs are not in rows, or a row holds fewer than three | a line naming the reason |

It exits 0 only when every named cell passes. Two planted faults in signoff/emitter.toml hold it to that. guard_ring_missing draws both cells without their ring, and dummies_missing leaves out the devices at the ends of every row. The test cases in tests/test_structure.py include a one-grid gap on each side of a ring, and two mirrored rows with a missing dummy in either row, a second row of three and of two HBTs, and a ring around only one of the rows.

## Offset

The pair bench (benches/pair.sp) holds both collectors at the balanced drop below vcc, sets the tail to the nominal full scale and the bases to the sized bias, and moves the bases apart until the collector currents are equal. It prints the base difference as offset_mv. The pair_offset row takes 3 sigma of 30 fixed-seed samples at tt on the extracted cell.

| source | 3 sigma offset (mV) |
|---|---|
| hand calculation (doc/dca_sizing.md) | 8.33 |
| `signoff sim signoff/emitter.toml pair --schematic`, 30 samples at tt | 9.10 |
| `signoff sim signoff/emitter.toml pair`, extracted cell of the mirror-symmetric tracks, 30 samples at tt | 8.03 |

The stretch row asks 10 mV. The schematic and extracted figures differ by 1.07 mV. The extraction holds capacitance only, which does not move a DC offset, so the samples themselves must differ between the two netlists. The cause was not traced. tests/test_pair_bench.py runs the deck on a pair with three instances on one side and four on the other, in both orders. It checks the sign and that the offset lies within 20 % of the hand calculation (11.9 mV).

### Crossings

You run the pair bench once, outside CI, at the crossings that the specification's ranges allow, with 30 samples each on the extracted cell of commit "Record the sixth and seventh CI runs and the ring benches' KLU solver". Slow and cold ran with `signoff sim signoff/emitter.toml pair --samples 30 --corner slow --at temp=-40`, and fast and hot at low supply with `--corner fast --at temp=85 --at vdd=1.08 --at vcc=1.35`. The passive crossings ran from a scratch configuration that includes signoff/emitter.toml and adds two corners: ff devices with wcs resistors, capacitors and HBTs at fast's supply and temperature, and ss devices with bcs ones at slow's.

| crossing | 3 sigma offset (mV) |
|---|---|
| ss, -40 C, vdd 1.08 V, vcc 1.35 V | 7.65 |
| ff, 85 C, vdd 1.08 V, vcc 1.35 V | 8.47 |
| ff devices, wcs passives and HBTs, -40 C | 7.65 |
| ss devices, bcs passives and HBTs, 85 C | 8.47 |

The offset meets the stretch row's 10 mV at every crossing. It follows the temperature alone: the two runs at -40 C agree to the last digit, and so do the two at 85 C.
