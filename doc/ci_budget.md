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

## Short forms

Every bench runs on the extracted ring_osc, one ngspice thread a run. The short forms trade resolution for time as follows.

| bench | short form |
|---|---|
| ring_tuning | 9 vctrl points of 6 ns at up to 4 ps a step |
| ring_startup | 3 ring frequencies, each trimmed in 7 bisection steps of 3 ns, then one 5.1 ns en pulse at up to 2 ps a step |
| ring_start_mismatch | 20 samples at tt, each one 4.9 ns en pulse at a fixed vctrl, with no trim |
| ring_common_mode | 3 vctrl points of 3 ns |
| ring_standby | one operating point |
| fault oversized_stage | a rebuild of the patched copy and ring_tuning at 3 corners |

## Projection for the emitter

The emitter adds the doubler, the DCA and their benches. ring_osc alone uses about two thirds of the 2-core hour's third, so the emitter benches must run on the carrier and DCA cells rather than on the emitter top wherever a row allows, and their faults must rerun only the row that they break.
