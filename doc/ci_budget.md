# CI budget

CI must end within 60 minutes on a 2-core machine. The times below come from one CI trial run, `bash .ci/run` in a clean clone of commit "Place ring_osc by its rail nets and keep rail tracks apart" with an empty HOME, on an 8-core machine. signoff runs the benches of all corners at once, so on 8 cores the spec step takes as long as its slowest run.

## Measured

| step | wall time on 8 cores | work |
|---|---|---|
| `make test` (set-up, sizing, schematic, layout, benches, 117 tests) | about 30 s | one core |
| drc, lvs, pex of ring_osc | 5 s | one core each |
| spec: ring_tuning at 3 corners | up to 114 s each, in parallel | 13 vctrl points of 5 ns on the extracted netlist |
| spec: ring_startup at 3 corners | up to 114 s each, in parallel | 3 carriers, 7 trim steps of 2.8 ns and one 3.2 ns run each |
| faults: oversized_stage | 215 s | rebuild of a patched copy and ring_tuning at 3 corners |
| whole run | 5 min 58 s | 21 min of processor time |

One extracted tuning run therefore takes about 100 s of one core, or about 8 s a vctrl point.

## Projection on 2 cores

The 21 minutes of processor time of the trial split over 2 cores give about 11 minutes for this issue's CI.

The full emitter adds seven benches at three corners, 30 mismatch samples on the codes and pair benches, and seven faults that each rerun one row at three corners. The projection assumes that an emitter bench run on the extracted emitter costs three times a ring run (300 s), that a mismatch sample costs 30 s, and that a fault costs its row's runs plus a 20 s rebuild.

| part | runs | processor time |
|---|---|---|
| benches, 7 at 3 corners | 21 at 300 s | 105 min |
| mismatch, 2 benches of 30 samples | 60 at 30 s | 30 min |
| faults, 7 | 21 at 300 s and 7 rebuilds | 108 min |
| build and tests | | 2 min |
| total | | about 245 min, or about 123 min on 2 cores |

That is twice the limit. The short forms of the emitter benches must therefore cost no more than about a third of a full ring run each. The levers are fewer vctrl points, trims shared by the benches that need them, windows of a few carrier periods, and faults that rerun only the corner at which they fail. The first emitter-level bench must be timed against this table before the others are written.
