# DCA sizing

The DCA is an npn13G2 pair on vcc that steers the DAC's tail current into two rppd loads. Its outputs are rated into 100 ohm across outp and outn. `python -m albtile.sizing` turns the specification into the DCA's sizes and checks four budgets at tt, slow, fast and the slow-and-cold crossing (ss, -40 C, the slow rails). It writes them under `dca:` in build/sizing/emitter.yaml and prints a table. The code is in albtile/dca.py. The device figures come from albtile/hbt_table.py, which `python3 studies/hbt_table.py` writes from ngspice runs of the kit's npn13G2 (Nx=1, VCE = 1 V) and rppd models.

## Sizes

| item | value | rule |
|---|---|---|
| R_L | 50 ohm, rppd | matches the 100 ohm load |
| I_FS | 10.863 mA at tt | least full scale that keeps 375 mVpp (the amplitude row's 300 mVpp with 25 % margin) at every corner, with the reference 5 % low and the drive at 2 VT |
| DAC | 255 units of 42.6 uA | 8 binary bits, I_FS rounded up to 0.1 uA a unit |
| reference | 0.4 V across 1173.7 ohm of rppd, 8 units | I_FS R_L then follows the reference voltage and not the rppd corner |
| pair | 4 instances of Nx=3 a side, 12 emitters | see below |
| base bias | 0.1671 V under vcc | middle of the window that meets VBC and the DAC headroom at every corner |
| doubler load | 222.8 ohm on a 1.5 mA tail | its mean drop sets the base bias, so the bias follows the reference as I_FS R_L does |
| coupling | 11.8 x 11.8 um cmim, 9.58 kohm rppd | pre-buffer to doubler base, 90 % of the swing at the cmim's low end, 2 ns time constant |

The full scale follows the reference voltage over an rppd of the load's kind, so the output swing goes as 50/(R_L + 50) and is least where the rppd is highest (slow). The reference circuit is allotted plus or minus 5 % over corners and supplies. Each budget is taken at the end of that spread that hurts it.

## Budgets

The pair is budgeted in two states. Fully switched, the whole tail flows in one collector, so it sits I_FS (R_L || (R_L + 100 ohm)) under vcc while its base is at the bias plus half the 2 VT drive. This gives VCE and the forward VBC. At the crossing both sides carry half the tail and the bases are level, so the emitter node, which is the DAC's headroom, is lowest there.

| corner | vcc (V) | VCE (V), at least 0.5 | forward VBC (V), at most 0.3 | DAC headroom (V), at least 0.25 | swing (mVpp), at least 375 |
|---|---|---|---|---|---|
| tt | 1.50 | 0.596 | 0.278 | 0.482 | 393.0 |
| slow | 1.35 | 0.561 | 0.277 | 0.374 | 375.6 |
| fast | 1.65 | 0.636 | 0.279 | 0.584 | 411.1 |
| slow and cold | 1.35 | 0.668 | 0.267 | 0.271 | 376.7 |

These are the figures that `python -m albtile.sizing` printed for this release. VBC is tightest at fast, where the rppd is lowest and the full scale highest. The headroom is tightest at the slow and cold crossing, where VBE is highest and vcc lowest. The base-drop window is 0.147 to 0.187 V. A budget that does not close is printed as `budget MISSED` with its corner, and is listed under `misses:` in the sizing file.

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
