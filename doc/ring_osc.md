# ring_osc: gated ring oscillator

ring_osc sets the emitter's carrier. It is a ring of two pseudo-differential CMOS stages followed by a CML pre-buffer that drives the DCA's HBT bases through coupling capacitors. Every device is an sg13_lv_nmos or sg13_lv_pmos on vdd.

Each stage is two inverters (rails y and yb) with a cross-coupled inverter pair between the rails. The NMOS sources of a stage share a footer whose gate line carries vctrl while en is high, so vctrl tunes the carrier. The ring closes with one crossing. Stage 2 drives the pre-buffer and stage 1 drives an identical dummy input, so both stages see the same load. The pre-buffer is a CML pair with triode PMOS loads and a tail biased from a PMOS of the load's type, so its swing follows the load resistance.

While en is low, the footer gate line is clamped to vss and a force device holds stage 1 at y1 high and y1b low. The pre-buffer tail is switched off, so both outputs rise to vdd and the HBT bases rest balanced.

You build the block with `make netlist gds`. The sizing is in albtile/sizing.py and is written to build/sizing/emitter.yaml. The schematic is written by albtile/netlist.py, and the layout by albtile/layout/ring_osc.py, which places and routes the schematic's devices from the SG13_dev PCells inside a ptap guard ring.

## Ports

| port | direction | level | function |
|---|---|---|---|
| en | in | CMOS | high runs the ring and the pre-buffer, low stops both |
| vctrl | in | 0 to vdd | carrier tuning, higher is faster |
| outp, outn | out | CML, near vdd | differential carrier to the DCA bases |
| vdd, vss | supply | | |

## Figures

The figures below are from the CI trial run of commit "Place ring_osc by its rail nets and keep rail tracks apart" in a clean clone, on the extracted netlist, with the DCA input stand-in of benches/templates/_load.sp.j2 as load. The cell is 413 um2 and clean in DRC and LVS.

| row | limit | tt | slow | fast | state |
|---|---|---|---|---|---|
| ring_tuning_low (GHz) | at most 2.8 | 1.77 | 1.08 | 1.25 | met |
| ring_tuning_high (GHz) | at least 5.4 | 4.01 | 2.53 | 6.01 | missed |
| ring_start (ps) | at most 250 | 456, 415, trim missed | trim missed | 320, 310, 271 | missed |
| ring_stop (ps) | at most 250 | 195, 202, trim missed | trim missed | 210, 133, 136 | not timed at slow |

Each start and stop entry lists the carriers 3.1 GHz, 3494.4 MHz and 4.9 GHz in that order. At tt the range ends at 4.01 GHz, and at slow the whole range lies below 3.1 GHz. Where a carrier is out of reach, the startup bench reports that its trim missed instead of timing another carrier, so the row has no value at that corner.

## Design history

The architecture's first CML NAND ring was replaced because no CML ring that was tried reached the slow corner. At ss, 85 C and 1.08 V the sg13_lv NMOS carries only 222 uA/um at Vgs = Vds = 1.08 V (studies/device_table.py), so a two-level stack does not fit and a single-level CML stage does not reach a loop gain of 2. The table lists the attempts, all before extraction at the slow corner with about 50 fF on each output. They were exploration decks, which are not kept in the project, except the extracted figure of this design, which is from the CI trial run named above.

| attempt | highest carrier at slow | why it was left |
|---|---|---|
| three-stage CML NAND2 ring, triode PMOS loads with a replica | no oscillation | loop gain under 2 |
| three-stage CML ring, latch steering for tuning | 3.0 to 4.0 GHz | too slow |
| two-stage NAND2/NOR2 CMOS ring | 2.8 GHz | stacked devices too slow |
| two-stage ring at half the carrier with an XOR doubler | 5 to 6 GHz | subharmonic only 1 to 12 dB under the carrier, because the rails' duty cycle is not 50 % |
| two-stage inverter ring with a force device (this design) | 3.6 GHz (2.53 GHz extracted) | kept for the first sign-off |
| the same with split footers, an enable switch and presets | 5.34 GHz | start of 640 ps, 210 mVpp output |

The independent review of this change (doc/design_review.rst, C1 to C6) shows that the inverter ring cannot reach 4.9 GHz at slow by resizing. It also shows that its rest state can fall into a common-mode latch, and that it draws current while en is low. Those items stand in signoff/pending. The next step is a ring at half the carrier with a doubler whose crossings follow the differential crossings, and a stage 1 that drives all four rails to a stopped state.
