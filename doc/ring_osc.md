# ring_osc: gated quadrature ring oscillator

ring_osc sets the emitter's carrier at half its frequency. It is a ring of two pseudo-differential CMOS stages whose four rails (y1, y1b, y2, y2b) are in quadrature, and two pre-buffers that drive the doubler's bases through coupling capacitors: I from stage 1 and Q from stage 2. Every device is an sg13_lv_nmos, an sg13_lv_pmos, or an rppd or rhigh resistor on vdd.

Each stage is two inverters with a cross-coupled inverter pair between its rails. The inverters share one footer and one header, and the cross-coupled pair has its own pair of the same size. vctrl sits on the footer gates. The header gates sit on vhead, the line of a small mirror (ring_head) in which an NMOS copy of the footer on vctrl feeds a PMOS diode, so the headers are tuned with the footers and the rails' rising and falling edges stay alike over the tuning range. rhigh floors beside every footer and header keep the ring running at vctrl = 0. The mirror stays on while the block is awake, so its line has settled before en rises, and sleep turns it off and pulls the line to vdd.

en switches the ring through series switches between the footers and vss and between the headers and the inverters. While en is low, every switch is off and four small force devices hold y1 high, y1b low, y2 low and y2b high, so each rail is a NAND2 or NOR2 of en and the loop. The forced state leaves no path between the rails.

Each rail feeds its pre-buffer through an rhigh divider to vdd, which puts the pair's gate near vdd with about 40 % of the rail swing. The pair is an NMOS pair with a tail of its own on each side and an rppd degeneration between the two sources, so it passes the rails' near-sine shape on instead of squaring it. Its rppd loads set the output common mode near vdd, and a PMOS equalizer, which en turns off, joins the two outputs after en falls. The equalizer is drawn as two halves that meet at a middle node, so each output stays in its own half of the layout. Each divider has its own sleep switch, because a shared one would join the rails through the dividers while asleep. The tails mirror a diode fed from vdd through four rppd units. en switches the tails and the bias directly, ahead of the enable inverters, so the pre-buffers pass the rest state on before the first ring edge.

## Build and check

You build the block with `make netlist gds`. The sizing is in albtile/sizing.py and is written to build/sizing/emitter.yaml. The schematic is written by albtile/netlist.py, and the layout by albtile/layout/ring_osc.py. `signoff run signoff/emitter.toml` checks it.

## Ports

| port | direction | level | function |
|---|---|---|---|
| en | in | CMOS | high runs the ring and the pre-buffers, low stops both |
| sleep | in | CMOS | high turns the header mirror and the dividers off |
| vctrl | in | 0 to vdd | ring frequency, higher is faster |
| ip, in | out | near vdd | I drive to the doubler bases |
| qp, qn | out | near vdd | Q drive to the doubler bases |
| vdd, vss | supply | | |

Bring sleep low at least 20 ns before en rises, so that the mirror line (vhead) has settled. While asleep the line is pulled to vdd, and until it has come down to its level the headers are weak and the ring runs far below its trimmed frequency. The benches hold sleep low throughout.

| sleep low to en high (ns) | tt | slow | fast |
|---|---|---|---|
| 1 | -41.5 % | -50.7 % | -36.8 % |
| 2 | -39.5 % | -50.5 % | -30.3 % |
| 5 | -18.7 % | -30.8 % | -5.1 % |
| 7 | -6.7 % | -14.8 % | -0.78 % |
| 10 | -0.95 % | -2.5 % | -0.08 % |
| 12 | -0.30 % | -0.93 % | -0.02 % |
| 15 | -0.05 % | -0.21 % | 0.00 % |
| 20 | 0.00 % | -0.02 % | 0.00 % |

The table gives the error of the ring frequency 1.5 to 3.5 ns after en against its value with sleep held low (1.7472 GHz, channel 1, within 0.05 %). The figures come from scratch copies of the ring_startup deck with the startup bench's stand-in, on the ring extracted by `signoff extract signoff/emitter.toml ring_osc` at commit "Reuse the channel planner's per-net pins, rewrap the doubler area comment, and word two doc lines in the project's terms". vctrl was trimmed at each corner with sleep low, then sleep fell at 1 ns and en rose after the delay in the first column. Each frequency is read from the rising zero crossings of ip - in, over two whole periods in most runs. At slow the line comes within 5 mV of its level 14.9 ns after sleep falls.

The en input carries the pre-buffer tail switches, the equalizers, the bias switch and the first enable inverter, about 130 um of gate.

## Layout

Each stage and its pre-buffer is one ring_slice cell, drawn by albtile/layout/ring_slice.py from the slice's own subcircuit. The rail-a devices are placed and routed once, and the rail-b half is their mirror image about the slice's axis, so both rails of a stage and both halves of a pre-buffer see the same wiring. Only the rails and the shared internal nodes (the inverters' sources and the middle nodes of the degeneration and the equalizer) cross the axis. Each half takes a shared port (vctrl, vhead, eni, enh, en, vbn, sleep) to an exit of its own, and the level above joins them, so the tracks near the axis carry only what must cross it. ring_osc places the two slices face to face across a routing channel, one of them flipped, and places the bias, the header mirror and the enable inverters beside them with the generic row placer.

These are the extracted capacitances of the rails and outputs in the layout whose figures follow, from the tt startup run, each the sum of the net's capacitors in the extracted netlist.

| net | tt (fF) | of it to the other rails (fF) |
|---|---|---|
| y1 (stage 1 rail a) | 22.0 | 6.7 |
| y1b (stage 1 rail b) | 24.6 | 7.8 |
| y2 (stage 2 rail a) | 23.4 | 8.0 |
| y2b (stage 2 rail b) | 25.2 | 8.2 |
| in, ip | 7.2, 7.4 | 0.1, 0.3 |
| qn, qp | 7.2, 7.4 | 0.1, 0.3 |
| divider taps ga, gb (each stage) | 3.2, 3.0 | 0.8, 0.7 |

The rails of a stage differ by 2.6 fF (y1 against y1b) and 1.8 fF (y2 against y2b). The cross-coupled pair makes each rail a net of both halves, so the two rails of a stage run on two different tracks across the slice, and those tracks have different neighbours. The outputs and the divider taps, which stay in their halves, are matched to 0.2 fF. The cell holds 1015 fF of extracted capacitors in all.

## Figures

The benches drive a stand-in for the doubler's input: each output goes through an 8 x 8 um cmim to a base that a 5 kohm rppd biases from vcc - 0.35 V, and four npn13G2 share one 1.5 mA tail. Start and stop are timed on the pre-buffer outputs, and the swing, the balance and the ideal doubler's figures are taken at the bases. The startup bench trims vctrl to ring frequencies of 1.55, 1.7472 and 2.45 GHz, and each row takes the worst of the three.

The figures are from `signoff sim signoff/emitter.toml BENCH` on the extracted layout of commit "Drive the enable chain harder, so the headers turn on within the first ring edge at slow", after `signoff run signoff/emitter.toml --only drc,lvs,pex`, which was clean. The mismatch row is from the same command with the 20 fixed-seed samples at tt. The cell is 5723 um2.

| row | limit | tt | slow | fast | state |
|---|---|---|---|---|---|
| ring_tuning_low (GHz) | at most 1.4 | 0.81 | 0.85 | 0.73 | met |
| ring_tuning_high (GHz) | at least 2.7 | 4.48 | 2.80 | 6.78 | met |
| ring_start (ps) | at most 250 | 26.0 | 42.4 | 17.8 | met |
| ring_stop (ps) | at most 250 | 183.5 | 248.9 | 163.1 | met |
| ring_swing_low (mV) | at least 100 | 118.9 | 100.4 | 123.7 | met |
| ring_swing_high (mV) | at most 140 | 123.3 | 108.5 | 132.7 | met |
| ring_balance | at most 1.05 | 1.012 | 1.008 | 1.012 | met |
| ring_half_carrier (dBc) | at most -35 | -39.4 | -35.9 | -41.6 | met |
| ring_h3 (dBc) | at most -25 | -36.0 | -39.9 | -35.1 | met |
| ring_standby (uA), sleep high | at most 1 | 0.026 | 0.020 | 0.053 | met |
| ring_awake (uA), sleep and en low | at most 975 | 220.5 | 142.3 | 335.1 | met |
| ring_common_mode (V) | at least 1 | 2.21 | 1.97 | 2.42 | met |
| ring_start_mismatch (ps), 20 samples | at most 250 | 25.0 to 29.4 | | | met |

The margins at slow are thin: the stop is 1 ps, the half-carrier 0.9 dB and the swing 0.4 mV inside their limits, and ring_tuning_high is 3.7 % over. The layout is placed by a seeded annealer, so a run of the same commit gives the same figures, but any netlist change moves the placement. Two later variants (see Design history) each moved one of these rows out of its limit. Over the 20 mismatch samples the balance spans 1.005 to 1.064 and the half-carrier -45.9 to -33.4 dBc. No row holds those yet, because the mismatch half-carrier row comes with the doubler (doc/design_review.rst, D10). The awake bound of 975 uA is the sizing code's (albtile/sizing.py, awake_bound_ua). The trimmed vctrl at tt is 0.512, 0.527 and 0.576 V for 1.55, 1.7472 and 2.45 GHz, and the mismatch samples run at 0.439 of vdd. The sizing code's delay model, fitted to the tt and fast fmax above, predicts 3.06 GHz at slow against the 2.80 GHz extracted.

The trim was later changed from seven bisection steps to a regula falsi in five steps, which brings each ring closer to its target. With it, `signoff sim signoff/emitter.toml ring_startup` on commit "Trim in five steps of 4 ns at 10 ps a step, and sweep the tuning at 10 ps a step" gave these figures on the same layout. At slow, ring 0 ran at 1.554 GHz, and its stop and half-carrier fell just outside their limits. Both rows stand in signoff/pending with these figures.

| row | tt | slow | fast |
|---|---|---|---|
| ring_start (ps) | 26.0 | 42.5 | 17.8 |
| ring_stop (ps) | 206.6 | 250.3 | 165.8 |
| ring_swing_low and ring_swing_high (mV) | 119.0 to 122.6 | 100.4 to 108.6 | 123.4 to 132.7 |
| ring_balance | 1.012 | 1.008 | 1.012 |
| ring_half_carrier (dBc) | -39.3 | -34.1 | -41.8 |
| ring_h3 (dBc) | -35.9 | -38.8 | -35.0 |

## Ideal doubler model

The balance, half-carrier and third-harmonic rows judge the drives by what a perfect doubler would make of them. albtile/benches/doubler.py places four exponential devices on one tail, with bases at plus and minus half of the differential I drive and of the Q drive, at 27 C. Each device takes exp(v/VT) of the tail over the sum, and the output is the I pair's share less the Q pair's, as a fraction of the tail. The model takes the last 40 % of the enabled time, finds the ring frequency from the median spacing of like zero crossings of I and Q, and resamples the most whole ring periods that fit onto a uniform grid. The half-carrier is the ring-frequency bin over the carrier bin, and the third harmonic is the bin at three carriers over the carrier bin. A missing, unequal-length or non-finite waveform, a window of fewer than two ring periods and a zero carrier are errors.

tests/test_doubler.py holds the model to a series expansion for small drives, to exact sines (no half-carrier), to a known offset on I, and to cases just past each row's limit. tests/test_doubler_simulation.py drives four npn13G2 (Nx=1) on a 1.5 mA tail with 120 mV quadrature sines. The half-carrier agrees (both under -60 dBc), but the kit devices give a carrier of 0.308 and a third harmonic of -53.0 dBc where the model gives 0.694 and -30.4 dBc, because one Nx=1 device has 28.5 ohm of emitter resistance and a knee near 2.25 mA. That comparison is kept as an expected failure, and the model is a pessimistic judge of the third harmonic.

The model is very sensitive to a slow offset on the drives: 1 mV of offset on a 110 mV drive gives about -31 dBc. The coupling capacitors integrate the first half cycles after en rises, and the charge decays with the stand-in's time constant (near 0.5 ns), so whatever delays the first ring edge shows up as half-carrier in the steady window.

## Start and stop

When en rises, the pre-buffers pass the rest state on at once, at more than the steady swing, and the start reads 17.8 to 42.4 ps. The first ring edge comes only when the footer and header switches close, two and three inverters after en, and the inverters' sources have charged. In attempt 4 at slow and 1.55 GHz, a scratch deck showed eni at vdd 280 ps and enh at vss 400 ps after en, and the I output's first zero crossing came 623 ps after en, against a half period of 323 ps. The long first half cycle left an offset on the coupling that read as -30.7 dBc of half-carrier. The enable inverters were then sized up, the third inverter's NMOS four times and every other device twice, which brought the first zero crossing to 527 ps and the half-carrier to -35.9 dBc. The first half cycle is still about 1.6 half periods long at slow, and that is why the half-carrier margin is thin there.

After en falls, the tails stop at once and the equalizer joins the outputs of each pre-buffer, so the differential output decays within the stop limit at every corner, with 1 ps to spare at slow. The loads alone took 270 to 313 ps at slow in a scratch deck of attempt 4's extracted netlist with the equalizers removed.

## Overshoot at fast

A scratch deck of the extracted netlist of the same commit at fast, with the startup bench's stimulus and stand-in, vctrl at 0.45 of vdd and one en pulse (en rises at 0.31 ns and falls at 4.31 ns, each in 20 ps), wrote every node. The table gives each node that left 0 to 1.32 V by more than 20 mV. The header nodes between header and switch carry no name in the extracted netlist and are named by their devices. 36 floating conductors with no device terminal are left out (they reach -0.28 V).

| node | greatest | least | cause |
|---|---|---|---|
| equalizer middle node (em), both stages | 1.64 V at en rise | 0.99 V | the equalizer halves turn off under en's edge and leave their channel charge on the middle node, which nothing else holds |
| pre-buffer outputs (ip, in, qp, qn) | 1.52 V at en rise | 0.88 V | the same charge, and en rising on the tail switches, reach the outputs, which the loads hold only through about 550 ohm |
| tail bias line (vbn) | 1.48 V at en rise | 0.27 V at en fall | en's edge on the bias switch's gate moves the line, which rests at vdd through the replica resistors |
| inverter and cross-pair sources (sp, spc) | 1.40 to 1.47 V at en fall | -0.02 V | enh rises on the header switches' gates while these nodes float |
| header nodes (between header and switch) | 1.44 V at en fall | 1.03 V | the same edge through the switches' gate-to-source capacitance |
| first enable inverter output (enb) | 1.44 V at en rise | -0.10 V at en fall | en's edge couples through the inverter into its output before the output switches |
| divider taps (ga, gb) | 1.43 V at en rise | 0.77 V | en rising on the tail switches' gates lifts the common sources before the tails conduct, and the pair's gates follow through their gate-to-source capacitance |
| rails | 1.39 to 1.40 V at en fall (y1, y2b) | -0.06 V at en rise (y1b) | the sources' overshoot passes through the inverter PMOS that are on |
| enh, eni | 1.38 and 1.35 V | -0.03 V | the same coupling through the second and third enable inverters |
| divider tops (va, vb) | 1.34 to 1.36 V at en rise | 1.26 V | through the divider from the taps |
| tail nodes between switch and tail (ta, tb) | 0.35 V | -0.18 V at en fall | en falls on the tail switch's gate while the tail, still on, holds the node low |

None of these is removed in the landed design. In the landed ring before the rework, the same kind of deck gave 1.51 V and -0.24 V (doc/design_review.rst, C5). Every excursion follows an en edge, and most come from en's own 20 ps edge on wide gates whose other terminals are held only weakly. Four changes were tried on scratch copies of the design (attempt 5 below). Small PMOS bleeders from the inverters' sources to vss, gated by eni, kept those nodes under vdd, but they formed a static path from the force devices through the inverters and the cross-coupled pair and drew 264 uA asleep at fast, so they were dropped. A weak pull-up in the third enable inverter slowed enh's rise and took the sources' peak on the schematic from 1.58 to 1.41 V. Pull-ups from each output to vdd in place of the equalizer removed the middle node, and the outputs then peaked at 1.42 V after extraction. An internal buffer between en and the pre-buffers that slowed their turn-on removed the output overshoot on the schematic but delayed the start to 113 to 460 ps. Bench ring_stress (Device stress) holds the devices across these nodes to 1.32 V.

## Device stress

No sg13_lv device may see more than 1.32 V between any two of its terminals, bulk included. Bench ring_stress holds the extracted ring_osc to that at fast, which has the highest vdd and the largest overshoot. Its command, `python3 -m albtile.checks.stress bench ring_stress`, writes its own deck from benches/templates/stress/ring_stress.sp.j2 with the startup bench's en pulse (en rises at 0.3 ns and falls at 4.3 ns, 2 ps step, stop at 5.1 ns), sleep low and the doubler stand-in on vcc. The deck runs at vctrl of 0.5 and 1.0 of vdd, and the check takes the greatest |V(t1) - V(t2)| over the six terminal pairs of every device at every time point of both runs.

| row | limit | fast | worst device and pair | state |
|---|---|---|---|---|
| ring_stress (V) | at most 1.32 | 1.5194 | stage 1's pre-buffer input device on ip (XAb), ip to its bulk on vss, 15 ps into the en rise | missed, pending |

The figure is from `signoff sim signoff/emitter.toml ring_stress --corner fast` on the extracted layout of commit "Correct the start figures and the first-edge timing in the ring guide", after `signoff run signoff/emitter.toml --only drc,lvs,pex`, which was clean. Two runs took 1 min 31 s and 1 min 41 s. It is the output overshoot of the table above, and it hardly depends on vctrl (1.5192 V at 1.0 of vdd). The same command with `--schematic` gives 1.6588 V on the same device and pair. The extracted netlist does not tell drain from source, so the check's output names the diffusion on ip as the source there.

To judge the waveforms of another deck, you write them with `set filetype=ascii` and `write NAME.raw` and run `python3 -m albtile.checks.stress read --netlist NETLIST --raw NAME.raw --deck DECK`, where the deck's Xdut line places the cell.

## Wire resistance

signoff extracts ring_osc with capacitance only (parasitics = "c", the default), and the ring's rows hold that netlist. The carrier is to be extracted with wire resistance, so there the ring's wiring resistance counts too. To see what it costs, ring_osc of commit "Record the sixth and seventh CI runs and the ring benches' KLU solver" (the 5723.2 um2 layout) was extracted with `signoff extract` from a scratch configuration that adds parasitics = "rc" to the cell. A scratch copy of ring_tuning with the one point vctrl = vdd ran on that netlist at slow, with `.option klu rshunt=1e12`, because KLU met a singular matrix without the shunt. Each variant sets every wire piece of the named nets to 1 mohm in the same netlist.

| netlist at slow | ring fmax (GHz) |
|---|---|
| capacitance only (ring_tuning in the sixth CI run of doc/ci_budget.md) | 2.797 |
| with wire resistance | 2.019 |
| every net's wire pieces shorted | 2.802 |
| vdd shorted | 2.210 |
| vss shorted | 2.022 |
| vhead shorted | 2.019 |
| the four rails shorted | 2.083 |
| the stages' inner nets shorted (sources, tails, dividers, equalizer nodes) | 2.237 |
| the inverters' PMOS sources (sp, spc) shorted | 2.146 |
| the inverters' NMOS sources (sn, snc) shorted | 2.103 |
| vdd, the inner nets and the rails shorted | 2.580 |
| every net but those shorted | 2.146 |
| every wire piece scaled by 0.5, 0.3, 0.2 and 0.1 | 2.339, 2.503, 2.595 and 2.695 |

The loss is spread over the nets, and it comes from the wiring's form. Magic's extraction takes the kit's typical values: 9 ohm a cut of Via1 to Via4, 0.110 ohm a square of Metal1 and 0.088 ohm a square of Metal2 to Metal5. Every Via1 to Via4 in the layout is a single cut (a scratch KLayout script found no two cuts that share their metals), so a stack from Metal1 up to a Metal4 track is 27 to 36 ohm, and a net that rises to a track and drops again has two stacks. A 0.2 um track adds 0.44 ohm a um. Each slice is about 100 um long, so a stage's nets run for tens of um. Stage 1's PMOS source node (sp) reads 101 ohm on its least-resistance path from the header switch's drain at x = 21 um to the rail-a inverter PMOS's source at x = 50 um, 90 ohm of it in the two stacks and the Metal4 track between them. vdd enters at one label on a 0.2 um Metal4 track in the channel, runs 45 um along it (20 ohm), and drops to each slice's well tap through a Metal5 run and single cuts at every level (about 50 ohm). Every header source therefore has 69 to 75 ohm of effective resistance to the vdd port. The paths were read from the extractor's resistor file, with the node coordinates that it gives. The extracted netlist also holds single pieces of 20 kohm and more on vdd and the rails. These are the far sides of the extractor's meshes, each in parallel with a path of tens of ohm, and they do not set the figures.

To hold 2.7 GHz at slow with wire resistance, the wiring's resistance would have to fall to about a tenth. Halving every piece, which is roughly what doubled cuts and doubled track widths would give by this estimate, reaches only 2.34 GHz. A compact slice with shorter stage nets, cut arrays on every stack and a supply strap with drops at each header are needed together, and none of them is drawn yet. The carrier rows that need the highest carrier (5.4 GHz, twice the ring) wait on this.

## Crossings

You run these once, outside CI, at the crossings that the specification's ranges allow. Each column is from `signoff sim signoff/emitter.toml ring_tuning ring_startup ring_common_mode` on the extracted ring of commit "Record the sixth and seventh CI runs and the ring benches' KLU solver", after `signoff run signoff/emitter.toml --only drc,lvs,pex`, which was clean. Slow and cold ran with `--corner slow --at temp=-40`, and fast and hot at low supply with `--corner fast --at temp=85 --at vdd=1.08 --at vcc=1.35`. The passive crossings ran from a scratch configuration that includes signoff/emitter.toml and adds two corners: ff devices with wcs resistors, capacitors and HBTs at fast's supply and temperature, and ss devices with bcs ones at slow's. ring_standby ran in the same way at fast and hot at low supply. Figures outside their limits are in bold.

| row | limit | ss, -40 C, 1.08 V | ff, 85 C, 1.08 V | ff, wcs passives | ss, bcs passives |
|---|---|---|---|---|---|
| ring_tuning_low (GHz) | at most 1.4 | 1.097 | 0.817 | 0.756 | 0.726 |
| ring_tuning_high (GHz) | at least 2.7 | 2.814 | 4.430 | 6.703 | 2.794 |
| ring_start (ps) | at most 250 | 55.5 | 25.6 | 16.8 | 40.9 |
| ring_stop (ps) | at most 250 | **258.9** | 169.5 | 177.3 | 244.3 |
| ring_swing_low (mV) | at least 100 | **97.7** | 104.4 | 111.3 | 111.4 |
| ring_swing_high (mV) | at most 140 | 109.9 | 111.2 | 115.8 | 113.3 |
| ring_balance | at most 1.05 | 1.008 | 1.012 | 1.016 | 1.008 |
| ring_half_carrier (dBc) | at most -35 | **-33.1** | -46.2 | **-30.5** | -50.6 |
| ring_h3 (dBc) | at most -25 | -39.3 | -37.9 | -35.8 | -33.8 |
| ring_common_mode (V) | at least 1 | 1.79 | 1.95 | 2.43 | 1.95 |
| ring_standby (uA), sleep high | at most 1 | | **1.034** | | |
| ring_awake (uA), sleep and en low | at most 975 | | 223.7 | | |

The ring runs and tunes over its range at every crossing. Slow and cold misses the stop, the least swing and the half-carrier, the three slow-corner rows whose margins are thin at slow (see Figures). ff devices with wcs passives miss the half-carrier, and that cause has not been studied. Leakage sets the standby miss: at fast, 85 C and 1.32 V, which is not one of the crossings above, ring_standby reads 1.289 uA (ring_awake 337.0 uA). On the schematic at that point (`--schematic`, 1.296 uA), scratch copies of the standby deck show where the current goes. The second enable inverter's PMOS (96 um), off while en is low, leaks about 0.36 uA: with it at a hundredth of its width the figure is 0.935 uA. The rhigh floors beside the headers hold each header switch's source at vdd, so one off device stands between vdd and the inverters' sources, and stage 1's two header switches leak 119 nA each: without the header floors the figure is 1.134 uA. A sleep switch in series with the header floors and a smaller or sleep-gated second enable inverter would bring it under 1 uA. The second would cost start time at slow, where the half-carrier is already short of its limit, and neither is drawn yet. None of these cases is kept as a row yet. They are listed in signoff/pending.

## Design history

| attempt | ring fmax at slow after extraction | change |
|---|---|---|
| inverter ring at the carrier (previous ring_osc) | 2.53 GHz as a carrier | replaced, because no sg13_lv ring reached 4.9 GHz at slow |
| 1: gated quadrature ring, inverters 2/4 um | 2.50 GHz | the wiring cost 40 %: the same extracted netlist without its wiring capacitors ran at 4.15 GHz |
| 2: the ring core scaled by 1.5 against the wiring | 2.84 GHz | 2.77 GHz once the output equalizer moved the placement |
| 3: the ring core scaled by 1.7 | 2.81 GHz | landed with hard-switched pre-buffers, which missed the drive rows |

The attempts were run with `signoff run` on their own commits: attempt 1 on "Place and route rppd resistors in the row layout", attempt 2 on "Scale the ring core by 1.5 against the wiring", and attempt 3 in the CI run of "Count the trim's two periods from 1 ns".

### Drive rework

The drive rows (balance, half-carrier, third harmonic, and the swing between 100 and 140 mV) asked for smooth, balanced drives, and the hard-switched pre-buffer squared the rails, so the drive's fifth harmonic returned as the carrier's third. The ring was reworked into the design described above: headers tuned with the footers, rhigh floors, divider-fed degenerated pre-buffers, a sleep port, and the mirrored slice layout. Each figure below is from `signoff sim signoff/emitter.toml BENCH` on the netlist and layout named, after `signoff run signoff/emitter.toml --only drc,lvs,pex`, which was clean in every case.

| attempt | netlist and layout | area (um2) | ring_tuning fmax at tt / slow / fast (GHz) |
|---|---|---|---|
| 1 | commit "Tune the headers from a vctrl mirror, ...", rppd dividers and floors, generic flat layout | 7,609 | 1.97 / 1.22 / 3.03 |
| 1 | the same netlist, two mirrored slices (first form of branch wip/ring-layout) | 11,668 | 1.61 / 0.99 / 2.47 |
| 2 | commit "Drop the pre-buffer pull-ups, which the loads make redundant", rhigh dividers and floors, two mirrored slices | 4,864 | 3.83 / 2.38 / 5.82 |
| 3 | the same netlist with the ring core scaled by 1.3 | 5,105 | 4.11 / 2.56 / 6.23 |
| 3 | the same, with the ring core scaled by 1.6 | 5,551 | 4.27 / 2.67 / 6.47 |
| 4 | commit "Keep each pre-buffer output in its half, split the shared ports per half and scale the ring core by 1.6" | 4,872 | 4.48 / 2.80 / 6.78 |
| 5 | attempt 4 with the enable inverters sized up (landed, commit "Drive the enable chain harder, ...") | 5,723 | 4.48 / 2.80 / 6.78 |
| 5 | the same with bleeders on the inverters' sources, output pull-ups and a weak enh pull-up | 5,456 | not kept / 2.72 / 6.59 |
| 5 | the same with the divider taps weighted like the rails in placement | 5,456 | 4.34 / 2.72 / 6.58 |
| 5 | the landed design with output pull-ups, a weak enh pull-up and weighted divider taps, without bleeders | 5,318 | 4.38 / 2.74 / 6.63 |

Attempt 2 met the start, stop, swing and third-harmonic rows after extraction but gave a balance of 1.045 to 1.051 and a half-carrier of -19 to -20 dBc at tt and fast, and no trim to 2.45 GHz at slow. The cause was the equalizer. Its two halves each joined one output to the other, so both outputs crossed the slice's axis and were routed on two different tracks. One output ran beside the inverters' shared source node (8.4 fF), which moves at twice the ring frequency, and the other beside enh (9.3 fF). Meeting the halves at a middle node kept each output in its own half, and the extracted half-carrier at tt went from -20.4 dBc (scratch deck at 0.5 of vdd) to -40.3 dBc (startup bench, with the 1.0 core). In the same attempt, a crossing pair's track had run from the leftmost terminal of any crossing net to the axis, which the fix also removed, and each half now takes the shared ports to its own exit, which cut the slice's tracks near the axis from 23 to 12 and the rails from 22.5 to 25.9 fF to 19.5 to 22.0 fF with the same core (2.31 to 2.42 GHz at slow). Together with the core scaled by 1.6 this reached 2.80 GHz at slow.

Attempt 4's startup figures at slow were -30.7 dBc of half-carrier at 1.55 GHz, because of the slow first ring edge (see Start and stop). The enable inverters sized up gave -35.9 dBc, a stop of 248.9 ps and a swing of 100.4 mV at slow, with 2.80 GHz kept.

The variants of attempt 5 changed the placement, and each moved a slow figure: the first gave a swing of 80.9 mV at slow, because a divider tap ran beside the inverters' shared sources (7.2 fF), and drew 264 uA asleep through its bleeders. The second met every startup row at slow with more margin (half-carrier -41.1 dBc, stop 215 ps, swing 101.8 mV) but kept the bleeders' standby failure. The third, without bleeders, gave 99.7 mV and -34.0 dBc at slow. The landed design is the first line of attempt 5.
