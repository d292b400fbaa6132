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

The drive rows ask for smooth, balanced drives, and the landed ring does not give them. Its hard-switched pre-buffer squares the rails, so the drive's fifth harmonic returns as the carrier's third. A rework is built on branch wip/ring-drives and meets every drive row but ring_swing_low on the schematic. It is not landed, because no layout of it has reached ring_tuning_high (2.7 GHz at slow), which the landed ring meets, and its extracted balance and half-carrier are no better than the landed ring's.

The rework changes three things:
- The headers are tuned with the footers. An NMOS copy of the footer on vctrl feeds a PMOS diode whose line the headers mirror. The mirror stays on while the block is awake, and sleep turns it off. The header switch sits between the header and the inverters, so the line is not kicked when en rises.
- Resistor floors replace the long MOS floors beside the footers and headers. A resistor spreads less over the corners than a long MOS device, so the ring runs at vctrl = 0 at slow and stays under 1.4 GHz at fast.
- Each rail feeds its pre-buffer through a divider to vdd, which puts the pair's gate near 1 V with about 40 % of the rail swing. The pair is degenerated and has a tail per side, so it passes the rails' near-sine shape on. Each divider has its own sleep switch, and ring_osc gains a sleep port.

### Attempts

Each figure below is from `signoff sim signoff/emitter.toml BENCH` on the netlist and layout named, after `signoff run signoff/emitter.toml --only drc,lvs,pex`, which was clean in every case.

| attempt | netlist and layout | area (um2) | ring_tuning fmax at tt / slow / fast (GHz) |
|---|---|---|---|
| 1 | commit "Tune the headers from a vctrl mirror, ...", rppd dividers and floors, generic flat layout | 7,609 | 1.97 / 1.22 / 3.03 |
| 1 | the same netlist, two mirrored slices (first form of branch wip/ring-layout) | 11,668 | 1.61 / 0.99 / 2.47 |
| 2 | commit "Drop the pre-buffer pull-ups, which the loads make redundant", rhigh dividers and floors, two mirrored slices (commit "Draw each ring slice from its own subcircuit") | 4,864 | 3.83 / 2.38 / 5.82 |
| 3 | the same netlist with the ring core scaled by 1.3, two mirrored slices (commit "Place each side's blocks beside its own slice and test rhigh, garbled kinds and two slice subcircuits") | 5,105 | 4.11 / 2.56 / 6.23 |
| 3 | the same, with the ring core scaled by 1.6 | 5,551 | 4.27 / 2.67 / 6.47 |

The schematic of attempt 2 reaches 5.53, 3.56 and 8.15 GHz. The schematic leaves out the diffusion of the wide header switches, which the extraction adds: the nodes between header, switch and inverters carry 40 to 46 fF each after extraction. The rails carry 21 to 23 fF of wiring each in the mirrored layout, against 11 to 15 fF in the landed one, because each rail leaves its slice on about 8 um of Metal5 and crosses a channel of 16 tracks. Scaling the core gains less each time, so the wiring and the switches' diffusion, not the device strength, limit the ring.

The startup bench on attempt 2 gave these figures. At slow the trim could not reach 2.45 GHz, so the bench gave none.

| row | limit | schematic tt | schematic slow | schematic fast | extracted tt | extracted fast |
|---|---|---|---|---|---|---|
| ring_start (ps) | at most 250 | 25.5 | 40.9 | 16.8 | 29.7 | 20.8 |
| ring_stop (ps) | at most 250 | 238.8 | 154.0 | 185.1 | 175.2 | 134.1 |
| ring_swing_low (mV) | at least 100 | 119.6 | 108.5 | 120.4 | 111.6 | 119.5 |
| ring_swing_high (mV) | at most 140 | 127.1 | 110.7 | 135.5 | 123.0 | 133.3 |
| ring_balance | at most 1.05 | 1.001 | 1.001 | 1.000 | 1.045 | 1.051 |
| ring_half_carrier (dBc) | at most -35 | -42.2 | -37.6 | -51.0 | -20.4 | -19.2 |
| ring_h3 (dBc) | at most -25 | -37.9 | -38.5 | -35.1 | -36.7 | -36.9 |

On the schematic the awake current with en low and vctrl at vdd was 221, 142 and 335 uA at tt, slow and fast, under the sizing code's bound of 975 uA, and the asleep current was 0.017, 0.012 and 0.037 uA. The start, the third harmonic and the swing hold after extraction, so the tuned headers and the linear pre-buffer do what they were built for. The balance and the half-carrier do not. In the mirrored layout each pre-buffer's two outputs carry 28.7 and 23.9 fF, because the outputs leave the slices by different routes. That is not the cause: scratch decks of the extracted netlist at vctrl of 0.5 vdd gave -20.4 dBc at tt and -20.3 dBc at fast, and -20.3 and -20.2 dBc with 4.8 fF added to the lighter outputs. In the same runs the positive peaks of I and of Q stood 13 to 17 % above the negative ones (128 against 113 mV at tt), so the two halves of each slice differ somewhere that the schematic does not, and the next attempt must find where.

### Overshoot at fast

Scratch decks of attempt 2's schematic at fast, with the startup bench's en pulse, wrote every node. These are the greatest excursions and their causes. None is removed yet.

| node | excursion | when | cause |
|---|---|---|---|
| inverter sources under the header switches (sp, spc) | 1.56 to 1.58 V | en falls | enh rises on the switch's gate while the node floats |
| pre-buffer outputs (ip, in, qp, qn) | 1.54 V | en rises | en rises on the tail switches' gates while the pair's sources float near 1.1 V, and lifts them with the outputs |
| pre-buffer gates (ga, gb) | 1.56 V | en falls | the same coupling through the pair |
| tail nodes between switch and tail (ta, tb) | -0.16 V | en falls | en falls on the tail switch's gate while the tail, whose gate rests at vdd, holds the node low |

Moving the header switches to the vdd side removed the first (the sources stayed under vdd), but the switches' drains then kicked the mirror line at each en edge, and the trim at 2.45 GHz missed by 6 % at every corner. It was taken out again. The differential output shows no spike after en falls in these runs.
