# dac: 8-bit current-steering DAC

dac is the DCA's tail. It is an 18 x 18 array of current_cell tiles: 255 units in segments of 2^k units for bit k, around one common centre, and 69 dummies, 68 of them in a ring around the edge. Each unit is an sg13_lv_nmos source under two switches that steer its 42.6 uA to `tail` or to `dump`, so the source keeps its drain voltage and the gate line is not kicked off its bias when a bit changes. The full scale is 10.863 mA. The array compiler draws the cell from maps/dac.yaml and writes its schematic from the same map (doc/compiler.md). The unit's sizes come from the sizing code (doc/dca_sizing.md, DAC unit).

The gate line `bias` is driven by mirror_array, a second map of 8 reference units between dummies. A reference unit is a current_cell whose tail switch is held on by vdd and whose tail is tied to its gate, so its source sees the same switch drop as a unit of the DAC. The reference current into `bias` is 8 units, 340.8 uA. The reference circuit that sets it, the bit drivers, the en steering and the sleep switch come with the DCA.

## Build and check

| command | what it does |
|---|---|
| `make netlist gds` | writes build/netlist/dac.spice and build/gds/dac.gds, and the same for mirror_array |
| `make maps` | runs the planners into build/maps, which sign-off holds maps/ to |
| `make centroid` | runs the centroid check on every map |
| `signoff run signoff/emitter.toml` | DRC, LVS and extraction with wire resistance, then the dac benches and rows |

## Ports

| port | function |
|---|---|
| tail | the DAC output, to the pair's emitters |
| dump | the steered-off current, to a node held at the tail's level |
| bias | the gate line, from mirror_array |
| bit0 to bit7 | select bit k: high steers the segment's 2^k units to tail |
| bit0_b to bit7_b | the complements, high steers them to dump; each must switch together with its bit |
| vss | the sources, the ties and the guard ring |

When both switches of a unit are off at once, the drains of the segment's sources collapse and the gate line dips, and the tail current is still far from its level at the end of the step. A buffer on the bit and an inverter on its complement switch a gate delay apart, which leaves both switches off for that moment. The figures below hold for exactly complementary drives (bitk_b = vdd - bitk in the benches).

mirror_array has the ports bias, vdd (the reference units' switch gates) and vss.

## Layout

Every tile row has a Metal3 track for each net that its tiles use, and the planner holds a row to at most two segments, so a row carries at most eight tracks. The tail, dump and vss currents leave each row through Metal4 straps over every tile column to buses beyond the array, because the full scale on single tracks and one side column cost 10 % of the current after extraction. The track and column order keeps bias next to quiet nets only, because a select line that runs beside the gate line kicks it at every code change.

## Benches

Both benches hold tail and dump at 0.25 V, the sizing code's least DAC headroom, each through the pair's emitter resistance (2.38 ohm), so the DAC is judged at its worst compliance at every corner. They read the tail current and run on the extracted netlists of dac and mirror_array.

| bench | what it does | figures |
|---|---|---|
| dac_codes | one DC sweep of all 256 codes, the bits from one swept source | monotonic, min_step_lsb, dnl_lsb, full_scale_ma |
| dac_staircase | the channel-1 levels 43, 128, 213, 213, 128, 43 at 626 ps a step from code 0, each settled level (the mean over the last 10 % of its step) against its DC value | step_error_pct |

`python3 -m albtile.benches.post codes` and `... staircase --steps 6` compute the figures from the files that the decks write. The full scale at 0.25 V lies about 8 % under the nominal, because the unit's source gains 2.4 to 3.3 % of its current per 0.1 V on its drain. The DCA's amplitude budget takes the unit's current at each corner's own headroom (doc/dca_sizing.md).

## Results

These figures come from `signoff run signoff/emitter.toml` on the extracted dac and mirror_array, with wire resistance, in the 2-core CI run of commit "Run the DAC staircase at 10 ps a step" that doc/ci_budget.md names.

| row | figure | limit | tt | slow | fast |
|---|---|---|---|---|---|
| dac_monotonic | dac_codes.monotonic | at least 1 | 1 | 1 | 1 |
| dac_min_step | dac_codes.min_step_lsb | at least 0.8 LSB | 0.9589 | 0.9438 | 0.9667 |
| dac_dnl | dac_codes.dnl_lsb | at most 0.2 LSB | 0.0411 | 0.0562 | 0.0333 |
| dac_step_error | dac_staircase.step_error_pct | at most 1.0 % | 0.467 | 0.604 | 0.326 |
| (printed) | dac_codes.full_scale_ma at 0.25 V | | 9.446 | 9.151 | 9.541 |

The worst step at every corner is 239 to 240, where the carry into bit 4 moves 16 units. The staircase's worst step is the rise from code 43 to 128 at tt and slow (step 2) and the first rise from code 0 to 43 at fast (step 1).

The row dac_monotonic_mismatch runs dac_carries in 30 mismatch samples at tt. Every sample was monotonic, and the least carry step lay between 0.548 and 0.955 LSB. The least step fell at the carry into bit 7 (code 128) in 8 samples, into bit 6 (192) in 7, into bit 5 (224) in 9 and into bit 4 (240) in 6. The sizing's hand calculation gives the 127 to 128 step a mismatch sigma of 0.24 LSB at tt.

CI runs only the carries into bits 4 to 7 in the samples, to keep within its hour. The full form ran once outside CI, with the row pointed at dac_codes in a scratch copy of signoff/emitter.toml (`signoff sim ... dac_codes --corner tt`, 30 samples with the same seeds). Every sample was monotonic over all 255 steps, the least step lay between 0.549 and 0.954 LSB, and the least step away from the carries into bits 4 to 7 was 0.844 LSB.

## Corner crossings

The shortest benches ran once outside CI at the crossings, with `signoff sim signoff/emitter.toml BENCH --corner CORNER --samples 0 --at ...` on the extracted cells. The tail stays at 0.25 V, so the slow and cold crossing is the DCA's tightest headroom. The DAC has no kit passive, so the crossing of passives against transistors does not apply to it.

| crossing | bench | monotonic | min_step_lsb | dnl_lsb | step_error_pct | full_scale_ma |
|---|---|---|---|---|---|---|
| slow, -40 C (vdd 1.08 V) | dac_codes | 1 | 0.964 | 0.036 | | 9.741 |
| slow, -40 C (vdd 1.08 V) | dac_staircase | | | | 0.367 | |
| fast, 85 C, vdd 1.08 V | dac_codes | 1 | 0.9472 | 0.0528 | | 9.266 |

Every row holds at both crossings.

## Faults

| fault | patch | must fail |
|---|---|---|
| msb_half | every other tile of segment 7 becomes a dummy, in the grid and the counts | dac_monotonic |
| cut_spacing | the tiler's via arrays step their cuts at 0.37 um, 0.18 um apart | the kit's DRC on dac |

## Findings of the layout

The first tiled array lost 10 % of its full scale against the schematic after extraction. At full code the unit sources sat 2.4 to 12.1 mV above ground and the tail nodes spread by 9.6 mV, because the currents ran along single Metal3 tracks and one Metal2 column. The Metal4 straps and their buses brought the spread to 2.9 mV on vss and 4.2 mV on the tail, measured while the buses were still on Metal5 (they moved to TopMetal1 later for area, at the same 1 mV design drop). In the sign-off run the full scale lies 3.5 % under the schematic's 9.79 mA at tt.

The same array read a staircase step error of 9.0 % at tt. The gate line coupled 127 fF to bit7 but only 20 fF to bit7_b, so every edge of bit 7 moved it by about 15 mV. Ordering the tracks so that bias lies only beside quiet nets, with each select beside its complement, and centring the switch pair under the source, cut the net coupling to each select under 0.3 fF and the error to 0.94 %. Biasing the dummies' gates from bias added their capacitance to the line and brought it to 0.47 % at tt and 0.61 % at slow (1.01 % at slow before), in runs at 5 ps a step.

## Open items

The reference circuit, the bit drivers with en steering, the sleep switch and the stiff gate-line driver come with the DCA, as do the DCA's own monotonic row over 30 samples, the amplitude row and the wake-up time. The DAC is judged here with the tail at 0.25 V at every corner, where the DCA's headroom is 0.48 V at tt and 0.58 V at fast, so its full scale reads about 8 % low at those corners by design. The full scale has no row of its own in this cell.
