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
| doubler load | 229.7 ohm on a 1.5 mA tail | its mean drop sets the base bias, so the bias follows the reference as I_FS R_L does |
| coupling | 11.8 x 11.8 um cmim, 9.58 kohm rppd | pre-buffer to doubler base, 90 % of the swing at the cmim's low end, 2 ns time constant |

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

## What is not sized here

The doubler's own drive, tail headroom and output swing come with the carrier cell. The DAC unit's devices and the reference circuit come with the DAC and the reference. The coupling values above are the doubler's inputs, and the ring_osc benches still use their own stand-in until the doubler is built.
