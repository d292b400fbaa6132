# CI budget

CI must end within 60 minutes on a 2-core machine, and ring_osc may take at most 20 of them. The times below come from one run of `taskset -c 0,1 bash .ci/run` in a clean clone of commit "Count the trim's two periods from 1 ns", with an empty HOME and a read-only copy of shared/ beside the clone. For its first 4.5 minutes a second, mistaken CI run shared the same two cores, so the figures are an upper bound.

## Measured

| step | wall time on 2 cores | processor time |
|---|---|---|
| `make test` (set-up, sizing, schematic, layout, benches, 166 tests) | 1 min 12 s | |
| drc, lvs, pex of ring_osc | 25 s | |
| spec: ring_tuning at 3 corners | | 499 s |
| spec: ring_startup at 3 corners | | 474 s |
| spec: ring_start_mismatch, 20 samples at tt | | 320 s |
| spec: ring_common_mode and ring_standby at 3 corners | | 49 s |
| spec, all of it | 11 min 17 s | 1342 s |
| faults: oversized_stage (rebuild and ring_tuning at 3 corners) | 6 min 52 s | 582 s of ngspice |
| whole run | 19 min 22 s | 30 min 33 s |

The whole CI is ring_osc's today, so its share is the 19 min 22 s of this run, under the 20 minutes that it may take. Note that the fault in this run was the earlier form of oversized_stage, which widened every device of stage 2 and did not fail the row. The present form rebuilds and simulates the same way.

## With hbt_pair

A second run of `taskset -c 0,1 bash .ci/run`, in a clean clone of commit "Size the DCA with per-corner budgets, draw the common-centroid HBT pair ...", with an empty HOME and a read-only copy of shared/ beside the clone, had the two cores to itself. It added the hbt_pair cell, its 30-sample pair bench and the two structure faults.

| step | wall time on 2 cores |
|---|---|
| `make test` (set-up, sizing, schematics, layouts, structure check, benches, 339 tests) | 1 min 35 s |
| drc, lvs, pex of ring_osc and hbt_pair | 18 s |
| spec, all of it | 10 min 8 s |
| faults: oversized_stage, guard_ring_missing, dummies_missing | 6 min 9 s |
| whole run | 17 min 52 s, 28 min 21 s of user time |

## With the DAC

A third run of `taskset -c 0,1 bash .ci/run`, in a clean clone of commit "Run the DAC staircase at 10 ps a step", with an empty HOME and a read-only copy of shared/ beside the clone, added the dac and mirror_array cells, their three benches, the 30-sample carries row and the msb_half and cut_spacing faults. Other runs used cores 2 to 7 of the machine at the same time.

| step | wall time on 2 cores |
|---|---|
| pytest in `make test` (713 passed, 12 expected failures) | 2 min 46 s; the build before it was not timed on its own |
| `make build/netlist/dac.spice build/gds/dac.gds` alone, in the same clone afterwards | 4.8 s |
| `make build/netlist/mirror_array.spice build/gds/mirror_array.gds` alone | 4.4 s |
| drc, lvs, pex of five cells (dac with wire resistance) | 18 s, 13 s and 26 s |
| spec, all of it | 31 min 4 s |
| faults: oversized_stage, guard_ring_missing, dummies_missing, cut_spacing, msb_half | 10 min 47 s |
| whole run | 45 min 36 s, 82 min 45 s of user time |

On one core a dac_codes run takes about 2.5 minutes (256 codes on 24,340 extracted resistors), a dac_staircase run about 2.6 minutes and a dac_carries sample about 35 seconds, so the dac benches and their fault take about 41 processor-minutes of the 83.

The emitter as planned stays within the hour only if the DCA, the carrier and the emitter top add about 14 minutes of wall time on two cores at most. Their benches must therefore run the carries rather than all 256 codes under mismatch, and the DCA's rows should take over the DAC's where they measure the same thing.

## With the drive rows

A fourth run of `taskset -c 0,1 bash .ci/run`, in a clean clone of commit "Hold the ring to the doubler's drive rows", with an empty HOME and a read-only copy of shared/ beside the clone, added the ring's balance, half-carrier and third-harmonic rows, which the startup bench's post computes from the waveforms it already writes. Helpers used cores 2 to 7 of the machine at the same time. It ended with SIGNOFF OPEN and exit status 0.

| step | wall time on 2 cores |
|---|---|
| pytest in `make test` (764 passed, 14 expected failures) | 2 min 17 s |
| drc, lvs, pex of five cells | 16 s, 16 s and 20 s |
| spec, all of it | 26 min 54 s |
| faults, all five | 8 min 54 s |
| whole run | 38 min 48 s, 70 min 43 s of user time |

The new rows cost no simulation. The run was 6.8 minutes shorter than the third, with the same benches, so the machine's load or the helpers' runs on the other cores move the figure by that much.

## With the reworked ring

A fifth run of `taskset -c 0,1 bash .ci/run`, in a clean clone of commit "Correct the start figures and the first-edge timing in the ring guide", with an empty HOME and a read-only copy of shared/ beside the clone, held the reworked ring (tuned headers, mirrored slices, 862 extracted MOS fingers). It failed after 62 min 43 s.

| step | wall time on 2 cores | processor time |
|---|---|---|
| `make test` (774 passed, 13 expected failures) | 4 min of pytest | |
| drc, lvs, pex | 12 s, 14 s and 24 s | |
| spec: ring_startup at 3 corners, 7 bisection trims a ring | | about 360 s a corner |
| spec: ring_tuning at 3 corners | | 195 to 285 s a corner |
| spec: ring_start_mismatch, 20 samples | | about 37 s a sample |
| spec: dac_codes and dac_staircase at 3 corners | | about 140 s a corner each |
| spec: dac_carries, 30 samples | | about 38 s a sample |
| spec, all of it | 38 min (OPEN, 19 of 27 items) | |
| faults | 19 min 54 s, FAIL (4 of 5) | oversized_stage alone ran 1,193 s |
| whole run | 62 min 43 s, FAIL | |

Two causes in the project made the failure. The patched ring of oversized_stage was drawn with enh and vhead open, because the channel router took both exits of a split slice port for one group and drew no segment on a side where they stood alone, so its ring_tuning runs failed to converge at slow instead of failing the row. The router now adds a segment wherever a slice's exits stay apart (tests/test_ring_channel.py) and leaves the normal ring's channel as it was. The time went over the hour because the extracted ring holds 862 MOS fingers, and the trims and tuning points stepped at 4 ps. The trim is now a regula falsi from two shared end points in five steps of 4 ns (17 runs a corner against 21), and the trim and the tuning sweep step at 10 ps.

## With the carrier

A sixth run of `taskset -c 0,1 bash .ci/run`, in a clean clone of commit "Describe the carrier, list its open rows and the fifth CI run", with an empty HOME and a read-only copy of shared/ beside the clone, added the doubler and the carrier on the schematic. A seventh run of commit "List the ring's stop and half-carrier at slow, which the closer trim puts just outside" ran at the same time on cores 2 and 3.

| step | sixth run, wall time on 2 cores |
|---|---|
| pytest in `make test` (915 passed, 13 expected failures) | 4 min 47 s |
| drc, lvs, pex | 14 s, 17 s and 26 s |
| spec, all of it | 36 min 16 s, FAIL (21 of 44 items) |
| faults, all six | 10 min 5 s, passed |
| whole run | 52 min 5 s, 94 min of user time, FAIL |

The spec failed on two rows only, ring_stop (250.3 ps at slow) and ring_half_carrier (-34.1 dBc at slow), which the regula falsi trim puts just past their limits. The seventh run's commit lists both in signoff/pending. Its spec ended OPEN (21 of 44 items, 36 min 29 s); the machine restarted while its faults ran, so its whole time and verdict were lost.

Processor time of each bench in the sixth run, one core a run:

| bench | runs | s in all |
|---|---|---|
| carrier_mismatch | 20 | 107 |
| carrier_startup | 3 | 109 |
| carrier_stress | 1 | 12 |
| carrier_tuning | 3 | 52 |
| dac_carries | 30 | 1066 |
| dac_codes | 3 | 422 |
| dac_staircase | 3 | 406 |
| pair | 30 | 39 |
| ring_common_mode | 3 | 132 |
| ring_standby | 3 | 12 |
| ring_start_mismatch | 20 | 738 |
| ring_startup | 3 | 794 |
| ring_stress | 1 | 87 |
| ring_tuning | 3 | 331 |

The ring's benches took 2,094 s and the oversized_stage fault about 330 s, so the ring's share was about 20 minutes of wall time on two cores, at the issue's bound. The ring benches now solve with KLU (`.option klu`), which gave the same figures in `signoff sim` runs of each ring bench (ring_startup at slow only) and took about 15 % less time.

An eighth run, of commit "Record the sixth and seventh CI runs and the ring benches' KLU solver", had cores 0 and 1 to itself, in a clean clone with an empty HOME and a read-only copy of shared/ beside it. It is the first whole run with the ring benches on KLU.

| step | eighth run, wall time on 2 cores |
|---|---|
| pytest in `make test` (915 passed, 13 expected failures) | 4 min 8 s |
| drc, lvs, pex | 13 s, 15 s and 24 s |
| spec, all of it | 36 min 10 s, OPEN (21 of 44 items, every failure listed in signoff/pending) |
| faults, all six | 10 min 36 s, passed |
| whole run | 51 min 43 s, 93 min of user time, SIGNOFF OPEN, exit 0 |

Processor time of each bench in the eighth run, from the times of each run folder's files, one core a run:

| bench | runs | s in all |
|---|---|---|
| carrier_mismatch | 20 | 110 |
| carrier_startup | 3 | 109 |
| carrier_stress | 1 | 13 |
| carrier_tuning | 3 | 48 |
| dac_carries | 30 | 1232 |
| dac_codes | 3 | 462 |
| dac_staircase | 3 | 460 |
| pair | 30 | 35 |
| ring_common_mode | 3 | 98 |
| ring_standby | 3 | 10 |
| ring_start_mismatch | 20 | 710 |
| ring_startup | 3 | 624 |
| ring_stress | 1 | 76 |
| ring_tuning | 3 | 303 |

The ring's benches took 1,821 s, and the oversized_stage fault 402 s (65 s to rebuild, 337 s for ring_tuning at three corners on one core), so the ring's share was 2,223 s of processor time, 18.5 minutes on two cores.

## Short forms

Every bench runs on the extracted cells, one ngspice thread a run. The short forms trade resolution for time as follows.

| bench | short form |
|---|---|
| ring_tuning | 9 vctrl points of 6 ns at up to 10 ps a step |
| ring_startup | 3 ring frequencies; both ends of the trim window once, then 5 regula falsi steps of 4 ns a ring at up to 10 ps a step, then one 5.1 ns en pulse at up to 2 ps a step |
| ring_start_mismatch | 20 samples at tt, each one 4.9 ns en pulse at a fixed vctrl, with no trim |
| ring_common_mode | 3 vctrl points of 3 ns |
| ring_standby | one operating point |
| fault oversized_stage | a rebuild of the patched copy and ring_tuning at 3 corners |
| dac_codes | one DC sweep of all 256 codes at each corner, no mismatch |
| dac_carries | 32 codes around the carries into bits 4 to 7, one sweep, in each of 30 mismatch samples at tt |
| dac_staircase | one DC sweep through 43 to 213 and a 4.2 ns transient at up to 10 ps a step |
| fault msb_half | a rebuild of the patched dac and dac_codes at 3 corners |

The 10 ps step was compared with 4 ps on scratch copies of the extracted ring_tuning deck of the fifth run's tree, one vctrl point each. At fast and vctrl = vdd the ring reads 6.673 GHz against 6.743 GHz (1.0 % low, about 15 steps a period), and at tt and 0.5 of vdd 2.733 against 2.736 GHz, in 14.5 s against 24.6 s of processor time.

## Projection for the emitter

The emitter adds the doubler, the DCA and their benches. ring_osc alone uses about two thirds of the 2-core hour's third, so the emitter benches must run on the carrier and DCA cells rather than on the emitter top wherever a row allows, and their faults must rerun only the row that they break.
