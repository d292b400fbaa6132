# ring_osc: gated quadrature ring oscillator

ring_osc sets the emitter's carrier at half its frequency. It is a ring of two pseudo-differential CMOS stages whose four rails (y1, y1b, y2, y2b) are in quadrature, and two CML pre-buffers that drive the doubler's bases through coupling capacitors: I from stage 1 and Q from stage 2. Every device is an sg13_lv_nmos, an sg13_lv_pmos or an rppd resistor on vdd.

Each stage is two inverters with a cross-coupled inverter pair between its rails. The inverters share one footer, footer switch and header, and the cross-coupled pair has its own set of the same size. vctrl sits on the footer gates for good, and en switches the sources of the footers, so tuning has no node to settle when en rises. A long floor device beside each footer keeps the ring running at vctrl = 0, so the tuning range has no dead end at the bottom.

While en is low, every header and footer switch is off and four small force devices hold y1 high, y1b low, y2 low and y2b high. Each rail is therefore a NAND2 or NOR2 of en and the loop. Because the inverters and the cross-coupled pair have separate footers and headers, the forced state leaves no path between the rails, and the block draws no static current.

Each pre-buffer is an NMOS pair with rppd loads and a PMOS equalizer across its outputs that en turns off. Its tail mirrors a diode fed from vdd through four units of the load resistor, so the swing follows vdd minus the diode's VGS and not the rppd corner. en itself switches the tails and the bias, one inverter stage ahead of the footer switches and two ahead of the headers, so the pre-buffers show the rest state at full swing before the first ring edge. While en is low the tail gates rest at vdd, so the common sources are pulled down at once when en rises.

## Build and check

You build the block with `make netlist gds`. The sizing is in albtile/sizing.py and is written to build/sizing/emitter.yaml. The schematic is written by albtile/netlist.py, and the layout by albtile/layout/ring_osc.py, which places and routes the schematic's devices and resistors from the SG13_dev PCells inside a ptap guard ring. `signoff run signoff/emitter.toml` checks it.

## Ports

| port | direction | level | function |
|---|---|---|---|
| en | in | CMOS | high runs the ring and the pre-buffers, low stops both |
| vctrl | in | 0 to vdd | ring frequency, higher is faster |
| ip, in | out | CML, near vdd | I carrier to the doubler bases |
| qp, qn | out | CML, near vdd | Q carrier to the doubler bases |
| vdd, vss | supply | | |

The en input carries the two pre-buffer tail switches and the bias switch as well as the first enable inverter, about 30 um of NMOS gate.

## Figures

The benches drive a stand-in for the doubler's input: each output goes through an 8 x 8 um cmim to a base that a 5 kohm rppd biases from vcc - 0.35 V, and four npn13G2 share one 1.5 mA tail. The coupling's time constant is then near 0.5 ns, so the charge that the first half cycles leave on it is gone before the steady window. Start and stop are timed on the pre-buffer outputs, and the swing, the balance and the ideal doubler's figures are taken at the bases.

The startup and mismatch figures below are from the CI run of commit "Hold the ring to the doubler's drive rows", and the other rows from the CI run of commit "Count the trim's two periods from 1 ns" (doc/ci_budget.md). The cell is 1667 um2, clean in DRC and LVS, with 381 fF of wiring.

| row | limit | tt | slow | fast | state |
|---|---|---|---|---|---|
| ring_tuning_low (GHz) | at most 1.4 | 0.66 | 0.74 | 0.87 | met |
| ring_tuning_high (GHz) | at least 2.7 | 4.47 | 2.81 | 6.76 | met |
| ring_start (ps) | at most 250 | 666 | 769 | 637 | missed |
| ring_stop (ps) | at most 250 | 201 | 300 | 135 | missed at slow |
| ring_swing_low (mV) | at least 100 | 86.8 | 65.0 | 96.6 | missed |
| ring_swing_high (mV) | at most 140 | 92.9 | 71.4 | 109.8 | met |
| ring_balance | at most 1.05 | 1.070 | 1.082 | 1.043 | missed at tt and slow |
| ring_half_carrier (dBc) | at most -35 | -26.6 | -23.1 | -27.2 | missed |
| ring_h3 (dBc) | at most -25 | -12.1 | -15.9 | -8.7 | missed |
| ring_standby (uA) | at most 1 | 0.012 | 0.010 | 0.026 | met |
| ring_common_mode (V) | at least 1 | 2.29 | 2.02 | 2.51 | met |
| ring_start_mismatch (ps), 20 samples | at most 250 | 605 to 629 | | | missed |

The trimmed vctrl at tt is 0.516, 0.527 and 0.564 V for ring frequencies of 1.55, 1.7472 and 2.45 GHz. The mismatch samples run at 0.439 of vdd, the fraction of the 1.7472 GHz trim. The sizing code's delay model, fitted to the tt and fast fmax above, predicts 3.05 GHz at slow against the 2.81 GHz extracted.

The I and Q amplitudes at the bases differ by up to 8 %, because the generic layout loads the two pre-buffers and the four rails unequally. When en falls, the outputs carry a spike of up to 150 mV for about 30 ps before the equalizer shorts them.

## Ideal doubler model

The balance, half-carrier and third-harmonic rows judge the drives by what a perfect doubler would make of them. albtile/benches/doubler.py places four exponential devices on one tail, with bases at plus and minus half of the differential I drive and of the Q drive, at 27 C. Each device takes exp(v/VT) of the tail over the sum, and the output is the I pair's share less the Q pair's, as a fraction of the tail. The model takes the last 40 % of the enabled time, finds the ring frequency from the median spacing of like zero crossings of I and Q, and resamples the most whole ring periods that fit onto a uniform grid. The half-carrier is the ring-frequency bin over the carrier bin, and the third harmonic is the bin at three carriers over the carrier bin. A missing, unequal-length or non-finite waveform, a window of fewer than two ring periods and a zero carrier are errors.

tests/test_doubler.py holds the model to a series expansion for small drives, to exact sines (no half-carrier), to a known offset on I, and to cases just past each row's limit. tests/test_doubler_simulation.py drives four npn13G2 (Nx=1) on a 1.5 mA tail with 120 mV quadrature sines. The half-carrier agrees (both under -60 dBc), but the kit devices give a carrier of 0.308 and a third harmonic of -53.0 dBc where the model gives 0.694 and -30.4 dBc, because one Nx=1 device has 28.5 ohm of emitter resistance and a knee near 2.25 mA. That comparison is kept as an expected failure, and the model is a pessimistic judge of the third harmonic.

## Start and stop

Only the footers are tuned. At low vctrl a falling rail is therefore starved while a rising rail is not, and a stage's rails overlap high for part of each transition. The pre-buffer output has a sharp peak at each ring edge and sags in between. The first transition of stage 1 comes from the headers turning on, not from a rising input, so the first one or two ring-driven half cycles of the I output peak at 75 to 88 % of the steady swing. The start criterion holds every later half cycle at 90 %, so the start reads late. The Q output starts on the rest state and reads 20 to 50 ps where its first half cycles hold.

After en falls, the tails stop at once and a PMOS equalizer shorts each output pair. The en edge itself leaves a spike on the outputs, and while the ring goes to its rest state the pre-buffer inputs kick the outputs again. At tt and fast the equalizer removes both within 200 ps, but at slow it is weaker and the stop reads 297 ps.

A ring whose headers are tuned with the footers would give symmetric rail edges. That needs a tracking PMOS bias that settles within the en window, and it has not been built. A weak inverter that turned the headers on over about a quarter period brought the schematic's start under 50 ps at tt and fast, but not the extracted ring's, so it was taken out again.

## Design history

| attempt | ring fmax at slow after extraction | change |
|---|---|---|
| inverter ring at the carrier (previous ring_osc) | 2.53 GHz as a carrier | replaced, because no sg13_lv ring reached 4.9 GHz at slow |
| 1: gated quadrature ring, inverters 2/4 um | 2.50 GHz | the wiring cost 40 %: the same extracted netlist without its wiring capacitors ran at 4.15 GHz |
| 2: the ring core scaled by 1.5 against the wiring | 2.84 GHz | 2.77 GHz once the output equalizer moved the placement |
| 3: the ring core scaled by 1.7 | 2.81 GHz | kept |

The attempts were run with `signoff run` on this branch: attempt 1 on commit "Place and route rppd resistors in the row layout", attempt 2 on commit "Scale the ring core by 1.5 against the wiring", and attempt 3 in the CI run above. The placement annealer's seed alone moves the slow fmax by about 4 % (2.68 to 2.88 GHz over four seeds with the 1.5 core), so the margin of 4 % is thin.

The schematic alone reaches 3.40 GHz at slow with the 2/4 um core. The rails carry 11 to 15 fF of wiring each in the extracted layout, much of it coupling to the neighbouring rail, against about 25 fF of device load. The layout is the generic two-row placer of albtile/layout/rows.py, which is not mirror-symmetric. The rails of a stage differ by up to 4 fF, so the duty cycle and the quadrature are not as exact as the schematic's.

## Drive rework

The drive rows ask for smooth, balanced drives, and the landed ring does not give them. Its hard-switched pre-buffer squares the rails, so the drive's fifth harmonic returns as the carrier's third. A rework is built on branch wip/ring-drives (commit "Tune the headers from a vctrl mirror, floor the ring with resistors and feed degenerated pre-buffers through dividers") and is not landed, because its extracted layouts miss ring_tuning_high by far.

The rework changes three things:
- The headers are tuned with the footers. An NMOS copy of the footer on vctrl feeds a PMOS diode whose line the headers mirror. The mirror stays on while the block is awake, and sleep turns it off. The header switch sits between the header and the inverters, so the line is not kicked when en rises.
- rppd floors replace the long MOS floors beside the footers and headers. A resistor spreads less over the corners than a long MOS device, so the ring runs at vctrl = 0 at slow and stays under 1.4 GHz at fast.
- Each rail feeds its pre-buffer through a divider to vdd (15.6 and 10.4 kohm), which puts the pair's gate near 1 V with 40 % of the rail swing. The pair is degenerated and has a tail per side, so it passes the rails' near-sine shape on. Each divider has its own sleep switch, and ring_osc gains a sleep port.

| attempt 1 of the rework | what ran | ring_tuning fmin / fmax, tt | slow | fast |
|---|---|---|---|---|
| schematic | `signoff sim signoff/emitter.toml ring_tuning --schematic` | 1.00 / 5.44 | 0.74 / 3.49 | 1.30 / 8.03 |
| flat generic layout, 7595 um2 | `signoff sim signoff/emitter.toml ring_tuning` after `signoff run ... --only drc,lvs,pex` (clean) | 0.83 / 1.97 | 0.77 / 1.22 | 0.69 / 3.03 |
| mirrored slices, 11,607 um2 | the same, with the two-slice layout of branch wip/ring-layout | 0.93 / 1.61 | 0.88 / 0.99 | 0.82 / 2.47 |

On the schematic, `signoff sim signoff/emitter.toml ring_startup --schematic` and the same for ring_standby on the rework commit gave these figures. Every drive row is met there except ring_swing_low at slow. The swing follows vdd and the pair's gm, which together spread it by 1.46 over the corners against the rows' 1.4.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| ring_start (ps) | at most 250 | 20.9 | 32.1 | 15.4 |
| ring_stop (ps) | at most 250 | 154.7 | 198.2 | 174.7 |
| ring_swing_low (mV) | at least 100 | 115.3 | 92.3 | 131.4 |
| ring_swing_high (mV) | at most 140 | 118.2 | 98.4 | 134.7 |
| ring_balance | at most 1.05 | 1.001 | 1.002 | 1.000 |
| ring_half_carrier (dBc) | at most -35 | -43.0 | -37.1 | -52.0 |
| ring_h3 (dBc) | at most -25 | -38.1 | -34.8 | -33.9 |
| ring_standby, asleep (uA) | at most 1 | 0.016 | 0.012 | 0.032 |
| awake with en low, vctrl at vdd (uA) | at most 978.9, the sizing code's bound | 230 | 148 | 346 |

The flat layout gave a balance of 1.287 and a half-carrier of -29 dBc at fast, and its startup bench failed to trim to 2.45 GHz at tt and to find four half cycles at slow.

Both layouts lost two thirds of the frequency. The four rails of the mirrored layout carry 92 to 95 fF of wiring each, against 11 to 15 fF in the landed layout, and are balanced to 3 %. The dividers and floors add 36 rppd resistors up to 30 um long, which widen each slice to 115 um, and the rails run across that width and the channel between the slices. The next attempt must shorten the resistors (a narrower or higher-sheet resistor, or a smaller divider), place each divider at its rail, and keep each stage's rails inside one compact column.
