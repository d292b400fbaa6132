# DCA sizing

The DCA is an npn13G2 pair on vcc that steers the DAC's tail current into two rppd loads. Its outputs are rated into 100 ohm across outp and outn. `python -m albtile.sizing` turns the specification into the DCA's sizes and checks four budgets at tt, slow, fast and the slow-and-cold crossing (ss, -40 C, the slow rails). It writes them under `dca:` in build/sizing/emitter.yaml and prints a table. The code is in albtile/dca.py. The device figures come from albtile/hbt_table.py, which `python3 studies/hbt_table.py` writes from ngspice runs of the kit's npn13G2 (Nx=1, VCE = 1 V) and rppd models.

## Sizes

| item | value | rule |
|---|---|---|
| R_L | 50 ohm, rppd | matches the 100 ohm load |
| I_FS | 10.863 mA at tt | least full scale that keeps 375 mVpp (the amplitude row's 300 mVpp with 25 % margin) at every corner, with the reference 5 % low and tanh(1) of the tail steered at the peak |
| DAC | 255 units of 42.6 uA | 8 binary bits, I_FS rounded up to 0.1 uA a unit |
| reference | 0.4 V across 1173.7 ohm of rppd, 8 units | I_FS R_L then follows the reference voltage and not the rppd corner |
| pair | 4 instances of Nx=3 a side, 12 emitters | see below |
| drive | 56 to 88 mV peak, differential | steers tanh(1) of the tail at the carrier's peak, through the pair's emitter resistance |
| base bias | 0.1722 V under vcc | middle of the window that meets VBC and the DAC headroom at every corner |
| doubler load | see doc/carrier.md | its mean drop sets the base bias |

The full scale follows the reference voltage over an rppd of the load's kind, so the output swing goes as 50/(R_L + 50) and is least where the rppd is highest (slow). The reference circuit is allotted plus or minus 5 % over corners and supplies. Each budget is taken at the end of that spread that hurts it.

## Drive

An ideal pair driven at 2 VT peak steers tanh(1), or 0.76, of its tail to one side. The real pair has emitter resistance (7.13 ohm x 4/Nx for each instance, times 0.73 at bcs and 1.27 at wcs), so the same share takes more drive. The sizing takes the drive as the difference of the two sides' VBE in the device table at their peak currents, which holds the emitter resistance and high injection. The doubler is to be sized to give it.

| corner, tail | drive from the device table, peak (mV) | first-order form, 2 n VT atanh(0.76) + 0.76 I_FS re_side (mV) |
|---|---|---|
| tt, 10.32 mA | 71.7 | 71.3 |

A drive of 2 VT alone gives the pair only 68 to 77 % of the swing that the ideal pair gives. In scratch DC runs of the pair at 2 VT, the swing read 303.4 mVpp at tt and 256.8 mVpp at the slow and cold crossing, against the ideal pair's 393.0 and 376.7.

## Budgets

The pair is budgeted in two states. Fully switched, the whole tail flows in one collector, so it sits I_FS (R_L || (R_L + 100 ohm)) under vcc while its base is at the bias plus half the drive. This gives VCE and the forward VBC. At the crossing both sides carry half the tail and the bases are level, so the emitter node, which is the DAC's headroom, is lowest there.

| corner | vcc (V) | drive (mV) | VCE (V), at least 0.5 | forward VBC (V), at most 0.3 | DAC headroom (V), at least 0.25 | swing (mVpp), at least 375 |
|---|---|---|---|---|---|---|
| tt | 1.50 | 73.6 | 0.590 | 0.284 | 0.477 | 393.0 |
| slow | 1.35 | 87.6 | 0.554 | 0.284 | 0.368 | 375.6 |
| fast | 1.65 | 57.2 | 0.633 | 0.282 | 0.579 | 411.1 |
| slow and cold | 1.35 | 66.3 | 0.660 | 0.274 | 0.266 | 376.7 |

These are the figures that `python -m albtile.sizing` printed for this release. VBC is tightest at fast, where the rppd is lowest and the full scale highest. The headroom is tightest at the slow and cold crossing, where VBE is highest and vcc lowest. The base-drop window is 0.157 to 0.187 V. A budget that does not close is printed as `budget MISSED` with its corner, and is listed under `misses:` in the sizing file. Misses are judged on the unrounded figures.

tests/test_dca_simulation.py holds these figures to DC runs of the pair schematic in ngspice, with ideal loads at each corner's rppd value.

| corner | check | sizing | ngspice |
|---|---|---|---|
| fast | VCE (V) | 0.6332 | 0.6359 |
| fast | forward VBC (V) | 0.2821 | 0.2819 |
| slow and cold | DAC headroom (V) | 0.2657 | 0.2654 |
| tt | swing at the sized drive (mVpp) | 393.0 | 386.1 |
| slow | swing at the sized drive (mVpp) | 375.6 | 369.3 |
| fast | swing at the sized drive (mVpp) | 411.1 | 403.1 |
| slow and cold | swing at the sized drive (mVpp) | 376.7 | 371.5 |

The swing in ngspice is 1.4 to 2 % under the sizing, so at slow and at the slow and cold crossing it falls 6 mV and 3 mV under the 375 mVpp budget. It stays 23 % above the amplitude row's 300 mVpp.

## Pair shape

The offset of the pair comes from the kit's mismatch model, which draws the area of each npn13G2 instance with a 10 % sigma whatever its Nx. The area scales the saturation current and the emitter resistance (re = 7.13 ohm x 4/Nx), so each instance's VBE moves by (n VT + I re) times its area error. A side averages its instances, and the offset sigma is

    sigma = 0.1 sqrt(2 / count) (1.018 VT + I_side re / count)

The emitter resistance term is as large as VT at the peak-fT density (2.467 mA an emitter at tt), which the design review's estimate of 7.8 mV for two instances a side left out. With it, two instances of Nx=3 give a 3 sigma offset of 15.5 mV. The sizing takes the fewest instances a side, then the fewest emitters, from the peak-fT count up, whose hand-calculated 3 sigma offset is within 85 % of the row's 10 mV and whose budgets close. The 15 % covers high injection and self-heating, which the first-order form leaves out.

| pair | hand calculation, sigma (mV) | 60 fixed-seed runs at tt, sigma (mV) |
|---|---|---|
| 2 x Nx=3 | 5.16 | 5.81 |
| 4 x Nx=2 | 3.20 | 3.53 |
| 6 x Nx=1 | 2.98 | 3.44 |
| 4 x Nx=3 | 2.77 | 2.88 |
| 8 x Nx=1 | 2.26 | 2.63 |

The runs were scratch ngspice runs of the pair bench on schematics of each shape, with seeds 1 to 60 and the kit's hbt_typ_mismatch models. Each sigma came out 4 to 16 % above the hand calculation.

## DAC unit

Each of the DAC's 255 units and each of the 8 reference units is a current_cell, an sg13_lv_nmos current source under two sg13_lv_nmos switches that steer its current to the tail or to the dump. The reference units are diodes through their own switch, so their sources run with the gate voltage less one switch drop on their drains. The DAC's units run with whatever headroom the pair leaves at the tail. `python -m albtile.sizing` sizes the unit in albtile/dac.py and writes it under `dca: dac:` in build/sizing/emitter.yaml. The device figures come from albtile/mos_table.py, which `python3 studies/mos_table.py` writes from ngspice runs of 17 sources (2 to 6.5 um2) and 5 switches at every corner and crossing. It ran its 340 decks in 83 s on 2 cores. After a change to the kit's models or to the candidates, you run the study again and commit the table with it.

| device | w (um) | l (um) | ng |
|---|---|---|---|
| source | 4.0 | 1.0 | 2 |
| each switch | 2.0 | 0.13 | 1 |

The sizing takes the smallest source gate area whose unit sigma is at most 2 % and whose headroom budget closes at every corner and crossing, with the narrowest switch that closes it. Sources under 4 um2 either miss the sigma (the 0.8 um lengths) or leave saturation at slow and at the slow and cold crossing with every switch. The 4 x 1 um source leaves saturation there with a 1.5 um switch.

### Matching

The unit sigma is a hand calculation from the kit's sg13g2_moslv_mismatch.lib, with the source's gm/I at the corner's unit current:

    sigma^2 = (gm/I x 3.9 mV um)^2 / WL + (0.5 % um)^2 / WL + (4 nm / W)^2 + (2 nm / L)^2

The worst step is 127 to 128, whose error has a sigma of sqrt(255) times the unit sigma. The step is not monotonic when that error takes away more than 1 LSB. The gate line carries the gate capacitance of 263 sources (255 units and 8 reference units) at 10 MHz.

| corner | gm/I (1/V) | unit sigma (%), at most 2 | 127 to 128 step sigma (LSB) | probability of a non-monotonic step | gate line (pF) |
|---|---|---|---|---|---|
| tt | 7.44 | 1.489 | 0.238 | 1.3e-5 | 8.665 |
| slow | 6.41 | 1.294 | 0.207 | 6.5e-7 | 8.437 |
| fast | 8.84 | 1.756 | 0.280 | 1.8e-4 | 9.082 |
| slow and cold | 9.19 | 1.823 | 0.291 | 3.0e-4 | 8.579 |

These are the figures that `python -m albtile.sizing` printed. `python3 -m pytest tests/test_dac_simulation.py -s -k monte_carlo` draws 40 sources on one gate line from the kit's mos_tt_mismatch models (seed 1) and gave a sigma of 1.495 % at tt, against 1.489 % from the hand calculation.

### Headroom

Every unit shares one gate line and sees one tail voltage, so a unit current that differs from the reference unit's scales every code alike. It leaves the linearity and the monotonicity alone and moves the full scale. The budget therefore holds the full-code amplitude to the amplitude row's 300 mVpp. At each end of the reference spread, the sizing takes the unit's current with the pair's headroom across it over the reference unit's current (the mirror error). It scales the pair's swing at that end by that ratio and keeps the lesser of the two ends. The headroom is taken at the crossing, the tail's lowest point.

The unit must also keep its source in saturation at the headroom. The sizing takes the source's current slope against its own drain voltage with the headroom across the unit, and the budget misses where it is more than twice the bare source's slope with 0.5 V on its drain. The unit's slope against the tail voltage is not used, because near 0.5 V the switch cascodes the source at slow and flattens that slope whatever the source does.

| corner | headroom (V), low / high end | mirror error (%), low / high end | amplitude at the headroom (mVpp), at least 300 | source drain at the headroom (V) | slope ratio, at most 2 | loss from 0.5 to 0.25 V (%), not a budget |
|---|---|---|---|---|---|---|
| tt | 0.498 / 0.477 | -0.01 / -0.68 | 392.9 | 0.420 | 1.10 | 8.08 |
| slow | 0.390 / 0.368 | -1.94 / -2.61 | 368.3 | 0.305 | 1.81 | 9.22 |
| fast | 0.599 / 0.579 | +3.42 / +2.53 | 425.1 | 0.527 | 0.97 | 8.38 |
| slow and cold | 0.287 / 0.266 | -4.08 / -4.75 | 361.3 | 0.226 | 1.74 | 5.29 |

These are the figures that `python -m albtile.sizing` printed, and every DAC budget closes. You find them under `dca: dac: budgets:` in the sizing file, and a budget that does not close is printed as `budget MISSED` like the pair's. The slope ratio at slow is the tightest margin. At slow and at the slow and cold crossing the amplitude falls under the pair's 375 mVpp target, which holds 25 % over the row, but it stays 20 % over the row itself.

The last column is the loss of the unit's current from 0.5 to 0.25 V across it. The kit's lv NMOS keeps a steep output slope in saturation (the bare 4 x 1 um source gains 2.4 to 3.3 % of its current per 0.1 V on its drain at 0.5 V), so every source and switch in the table loses 4.5 % or more. This loss is printed for reference only. It changes the full scale and not the linearity, and the amplitude column already holds the full scale to the row.

`python3 -m pytest tests/test_dac_simulation.py -s -k "mirror or compliance"` holds these figures to DC runs of the current_cell netlist in ngspice, with the eight reference units as the mirror.

| corner | check | sizing | ngspice |
|---|---|---|---|
| slow and cold, high end | mirror error at 0.2656 V (%) | -4.75 | -4.67 |
| fast, high end | mirror error at 0.579 V (%) | +2.53 | +2.55 |
| tt | loss from 0.5 to 0.25 V (%) | 8.08 | 8.09 |
| slow | loss from 0.5 to 0.25 V (%) | 9.22 | 9.21 |
| fast | loss from 0.5 to 0.25 V (%) | 8.38 | 8.38 |
| slow and cold | loss from 0.5 to 0.25 V (%) | 5.29 | 5.28 |

## What is not sized here

The doubler's tail, loads, coupling and headroom are sized by albtile.doubler and described in doc/carrier.md. The reference circuit comes with the reference.
