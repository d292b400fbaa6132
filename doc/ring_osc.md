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

The benches drive a stand-in for the doubler's input: each output goes through an 8 x 8 um cmim to a base that a 20 kohm rppd biases from vcc - 0.35 V, and four npn13G2 share one 1.5 mA tail. Start and stop are timed on the pre-buffer outputs, and the swing is taken at the bases.

The figures below are from the 2-core CI run of commit "Count the trim's two periods from 1 ns" (doc/ci_budget.md), on the extracted netlist. The cell is 1667 um2, clean in DRC and LVS, with 381 fF of wiring.

| row | limit | tt | slow | fast | state |
|---|---|---|---|---|---|
| ring_tuning_low (GHz) | at most 1.4 | 0.66 | 0.74 | 0.87 | met |
| ring_tuning_high (GHz) | at least 2.7 | 4.47 | 2.81 | 6.76 | met |
| ring_start (ps) | at most 250 | 669 | 771 | 639 | missed |
| ring_stop (ps) | at most 250 | 199 | 297 | 133 | missed at slow |
| ring_swing_low (mV) | at least 40 | 88 | 68 | 95 | met |
| ring_swing_high (mV) | at most 140 | 95 | 74 | 112 | met |
| ring_standby (uA) | at most 1 | 0.012 | 0.010 | 0.026 | met |
| ring_common_mode (V) | at least 1 | 2.29 | 2.02 | 2.51 | met |
| ring_start_mismatch (ps), 20 samples | at most 250 | 608 to 632 | | | missed |

The trimmed vctrl at tt is 0.516, 0.527 and 0.564 V for ring frequencies of 1.55, 1.7472 and 2.45 GHz. The mismatch samples run at 0.439 of vdd, the fraction of the 1.7472 GHz trim. The sizing code's delay model, fitted to the tt and fast fmax above, predicts 3.05 GHz at slow against the 2.81 GHz extracted.

The I and Q outputs differ by up to 20 % in amplitude at one frequency (for example 107 and 94 mV at 2.45 GHz at tt), because the generic layout loads the two pre-buffers and the four rails unequally. When en falls, the outputs carry a spike of up to 150 mV for about 30 ps before the equalizer shorts them.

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

## Drive study on the schematic (work in progress, issue "Ring drives fit for the doubler")

These runs used scratch decks on the schematic only (no extraction), one en pulse of 4 ns, the startup bench's doubler stand-in, and a first form of the ideal doubler model (bases at plus and minus half of each drive, exponential devices at 27 C, DFT over whole ring periods of the last 40 % of the pulse). The slice netlist is the mirrored form that albtile/netlist.py now writes (shared devices as two halves, both force devices on every rail, a pull-up per pre-buffer output instead of the equalizer).

| variant | corner, vctrl / vdd | ring GHz | base I mV | balance | half-carrier dBc | third carrier harmonic dBc |
|---|---|---|---|---|---|---|
| mirrored slice, sizes unchanged | tt, 0.45 | 2.50 | 90.1 | 1.003 | -31.9 | -11.4 |
| pre-buffer tail at l = 0.5 um | tt, 0.45 | 2.50 | 112.0 | 1.004 | -25.4 | -10.8 |
| same, base bias 5 kohm instead of 20 kohm | tt, 0.45 | 2.50 | 110.6 | 1.000 | -46.9 | -11.5 |
| same, tuned headers from a vctrl mirror | tt, 0.5 | 2.25 | 110.4 | 1.000 | -46.0 | -18.0 |
| same, 40 fF of MOS capacitance on each pre-buffer output | tt, 0.5 | 2.25 | 89.9 | 1.000 | -45.3 | -22.7 |
| same, mirror 2/0.13 um into a 4 um diode, stronger floors | tt, 0.5 | 2.17 | 89.7 | 1.000 | -50.9 | -22.8 |
| the same | slow, 0.5 | 0.92 | 62.5 | 1.001 | -28.4 | -22.8 |
| the same | fast, 0.5 | 3.95 | 101.7 | 1.000 | -55.8 | -22.6 |

What the runs show:
- The half-carrier came mostly from the differential charge that the first half cycle leaves on the coupling capacitors. With 20 kohm base resistors it decays over about 2 ns and still stood at 2 to 3 mV in the steady window. With 5 kohm it was gone.
- With tuned headers the rails are near sines (third harmonic 3.7 %, fifth 1.6 % of y1 - y1b at tt), but the hard-switched pre-buffer turns them back into near squares (third 20.8 %, fifth 6.9 % at the base). One pole of 40 fF brings the third carrier harmonic to about -23 dBc and costs 20 % of the swing.
- No variant oscillated at vctrl = 0 with tuned headers (header floors of 0.6/1.0 um were too weak), and the slow corner lost most of its frequency at vctrl = 0.5 vdd.
- The rail common mode near 0.6 V at each crossing leaves the NMOS pre-buffer's tail without headroom, so a linear (degenerated) pre-buffer cannot take the rails directly. A second filter pole or an attenuated, level-shifted input are the next candidates.

None of these is built into the committed layout or benches yet.
