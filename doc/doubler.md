# doubler: four-phase npn13G2 doubler

The doubler turns the ring's quadrature drives into the carrier. Four phases of npn13G2 share one emitter node, e, which an en-switched tail drawn elsewhere pulls down. Phases I+ and I- (bases bip and bin) have their collectors on outp, and Q+ and Q- (bases bqp and bqn) on outn. Each phase is several parallel instances of one Nx, repeated in the schematic rather than multiplied, and all of them stand in one common-centroid arrangement with a dummy at each row end inside a ptap guard ring. Every phase therefore has the same centroid, and its risers add up to the same length.

The sizing file gives the count and Nx under `doubler` (instances_per_phase and nx). The doubler's sizing (doc/carrier.md) picks 8 instances of Nx=1 a phase, and the figures below are for that count.

## Ports

| port | function | label |
|---|---|---|
| outp | collectors of I+ and I- | Metal3 |
| outn | collectors of Q+ and Q- | Metal3 |
| bip, bin | bases of I+ and I- | Metal3 |
| bqp, bqn | bases of Q+ and Q- | Metal3 |
| e | joined emitters, to the en-switched tail | Metal2 |
| vss | guard ring and dummies | Metal1 |

## Arrangement

Each row is blocks of I+ I- Q+ Q- Q- Q+ I- I+ between two dummies, so every phase's centroid lies at the middle of the row. One row of 32 instances and 2 dummies of Nx=1 would be 197.2 um long. A row longer than 130 um is split in two, so the cell has two rows of 16 instances between dummies. The lower row is the mirror image of the upper one about a horizontal axis and holds the same order, which puts every phase's centroid at the array centre in both axes. Two rows need a multiple of 4 instances a phase, and one row an even count.

| row | order, left to right |
|---|---|
| upper | XD1 XIP1 XIN1 XQP1 XQN1 XQN2 XQP2 XIN2 XIP2 XIP3 XIN3 XQP3 XQN3 XQN4 XQP4 XIN4 XIP4 XD2 |
| lower, mirrored | XD3 XIP5 XIN5 XQP5 XQN5 XQN6 XQP6 XIN6 XIP6 XIP7 XIN7 XQP7 XQN7 XQN8 XQP8 XIN8 XIP8 XD4 |

albtile/netlist.py writes the instances in this order, named by phase, and the dummies by their places.

## Tracks

Every net that rises to a Metal3 track has two tracks, placed mirror-symmetrically in the stack. Read outwards from the device bars, the collector stack is outp outn outn outp, above the upper row and below the lower one. The base stack bip bin bqp bqn bqn bqp bin bip fills the channel between the rows, and both rows share it. A one-row doubler has the base stack below its row.

Along a row, the instances of a net take its near and its far track in turn. The lower row starts on the far track, so the two devices of a column land on the same base track and share one Metal2 strap across the channel. Every phase therefore has the same riser total (23.28 um in the built cell) and crosses each other net's tracks equally often. The two tracks of a net are joined on Metal2 at both row ends, in the gap between each end dummy and its neighbour, and the joins of outp and outn reach the collector stacks of both rows. The emitters of each row are joined on a Metal2 strip, and a 1 um Metal2 strap between every two neighbouring instances joins the strips of the two rows.

Neighbouring devices in a row share one wall of the PCells' own substrate rings, and the guard ring lies on the outer walls. The eight base tracks need 0.25 um more than the channel between rows that share their inner walls, so the inner walls of the two rows overlap by half their width. The end dummies are tied outwards to the guard ring's end sides, collector and base on Metal1 and emitter on Metal2.

## Build and check

You build the cell with `make netlist gds`, which writes build/netlist/doubler.spice and draws build/gds/doubler.gds with `klayout -zz -r albtile/primitives/hbt_pair.py -rd cell=doubler`. The generator refuses an odd or unequal count, a count that two rows cannot hold, a missing phase, a collector on a net other than outp and outn, more than two base nets on one collector, a wrong number of dummies, a second emitter net, an Nx outside 1 to 10, and a device other than npn13G2. The schematic writer refuses the same counts. `make structure` checks the guard ring and the dummies at both ends of both rows (doc/hbt_pair.md, Structure check).

| item | value |
|---|---|
| devices | 32 npn13G2 with Nx=1 in 4 phases, and 4 dummies |
| size | 105.30 x 13.57 um, 1428.9 um2 |
| `signoff run signoff/emitter.toml --only drc,lvs,pex` | DRC, LVS and extraction pass |
| `make structure` | ptap ring closed around all 36 HBTs, a dummy at both ends of both rows |

The size is what `make gds` printed, and the sign-off run gave the same area. The same commands also passed DRC, LVS and the structure check on a one-row doubler of 2 instances a phase and on two-row doublers of 4 a phase of Nx=2 and of 8 a phase of Nx=3. tests/test_doubler_layout.py holds the arrangement's centroids, riser totals and refusals without KLayout, and measures the tracks, their alternation and the riser totals in drawn one-row and two-row cells.

## Extracted capacitance

Equal riser totals do not give the phases equal capacitance. `signoff extract signoff/emitter.toml doubler` on commit "Reuse the channel planner's per-net pins, rewrap the doubler area comment, and word two doc lines in the project's terms", the sign-off extraction with capacitance only, gives these couplings for the cell above, in fF:

| phase | base to vss | base to e | base to outp | base to outn | base to the other base of its pair | largest to a base of the other pair |
|---|---|---|---|---|---|---|
| I+ (bip) | 2.76 | 7.01 | 2.76 | 1.56 | 44.18 (bin) | 0.44 (bqp, bqn) |
| I- (bin) | 1.94 | 3.72 | 0.18 | 0.04 | 44.18 (bip) | 43.73 (bqp) |
| Q+ (bqp) | 1.94 | 3.64 | 0.05 | 0.17 | 43.37 (bqn) | 43.73 (bin) |
| Q- (bqn) | 2.09 | 3.61 | 0.05 | 0.17 | 43.37 (bqp) | 0.44 (bip) |

| output | to the other output | to vss | to e |
|---|---|---|---|
| outp | 91.51 | 14.15 | 6.51 |
| outn | 91.51 | 5.71 | 3.55 |

Three causes are visible in the geometry. Neighbouring tracks run the full 100 um at 0.21 um spacing. In the base stack bip bin bqp bqn bqn bqp bin bip each base lies beside the other base of its pair, and only I- and Q+ are neighbours across the I and Q groups. The collector stack outp outn outn outp puts the two outputs side by side above and below the rows. The kit's extraction takes sidewall coupling up to 8 um away (sidehalo in its Magic extraction rules), so the innermost collector and base tracks (outp and bip) couple across each row. The outermost tracks of a stack face the guard ring or the outside, while the middle ones are screened by their neighbours.

These couplings spoil the carrier. With this doubler in the carrier in place of the schematic doubler, the line at half the carrier at the outputs fails carrier_half_carrier at every corner, far beyond the schematic's miss (doc/carrier.md, With the drawn ring and doubler). I+ and I- are loaded unequally, because only I- couples to Q+, and the drawn doubler sets most of the line. The specification's sidelobe row counts that line (DC to 4 fc), so the sidelobe row cannot be met with this doubler.

The same couplings load the drives and the output. For the differential signal the 91.51 fF between outp and outn counts twice, so each output carries 183 fF more than the 211.4 fF that the loads were sized for at tt (doc/carrier.md, Sizing). A single-pole estimate with the 128 ohm loads at tt moves the output pole from 5.88 to 3.15 GHz, and the swing kept at 4.9 GHz from 0.77 to 0.54 of its low-frequency value (0.86 to 0.67 at the channel-1 carrier). The 44 fF across each pair of bases loads the drives in the same way, beside the 408 fF coupling capacitors. Shield tracks between the nets, or a wider track pitch, would trade area for balance, and neither is drawn.

## Limits

The carrier benches drive the schematic doubler (doc/carrier.md), so their figures leave out the couplings above, and the ring benches still use their own stand-in. At most two rows are drawn, so a split row can still be longer than 130 um. The extraction holds capacitance only, so the resistance of the emitter straps and of the track joins has not been compared between phases.
