# carrier: quadrature ring and doubler

The carrier cell turns the ring's quadrature drives into the carrier at twice the ring frequency. ring_osc runs at half the carrier, and its four pre-buffer outputs (ip, in, qp, qn) drive the bases of the four-phase npn13G2 doubler through cmim capacitors. Each base is biased from a tap of an rppd divider on vcc through an rhigh resistor. The doubler's I+ and I- collectors meet on outp and its Q+ and Q- collectors on outn, each side with an rppd load to vcc, so the differential output is the carrier. The doubler's joined emitters sit on an en-switched tail (carrier_tail), which starts from zero when en rises, as the ring does.

You get the schematic with `make build/netlist/carrier.spice`, which writes it from the sizing file. The carrier's own layout is not drawn yet, so every carrier row holds the schematic and stands in signoff/pending. The ring_osc and doubler cells are drawn and signed off, and with them the carrier already misses rows that the schematic meets or misses by less (see With the drawn ring and doubler).

## Ports

| port | function |
|---|---|
| en | runs the ring and the doubler tail while high |
| sleep | turns the ring's bias, its header mirror and the tail reference off while high; the ring needs it low at least 20 ns before en rises (doc/ring_osc.md, Ports) |
| vctrl | ring tuning voltage, 0 to vdd |
| outp, outn | carrier output, to the DCA pair's bases |
| vdd | ring, pre-buffers and tail reference supply (1.08 to 1.32 V) |
| vcc | loads and base divider supply (1.35 to 1.65 V) |
| vss | ground and substrate |

## Sizing

`python -m albtile.sizing` sizes the doubler in albtile/doubler.py and writes it under `doubler` in build/sizing/emitter.yaml. The instance count a phase is the least count whose worst half-carrier over 20 fixed-seed draws of the kit's npn13G2 VBE mismatch stays 25 dB under the carrier at the sized drive.

| item | value |
|---|---|
| doubler | 8 npn13G2 of Nx=1 a phase, 32 in all, 4 dummies |
| worst half-carrier of 20 draws at 120 mV drive | -27.7 dBc, with a fixed start offset of 0.95 mV |
| tail | 2.7 mA at tt, mirrored 10 to 1 from a 270 uA reference |
| tail reference | rppd w=0.5 um l=3.91 um from vdd into a 7.2/0.5 um diode, 14 um sleep switch |
| tail source and en switch | 72/0.5 um and 36/0.13 um |
| loads | rppd w=4 um l=1.7 um, 128 ohm a side, straight to vcc |
| coupling | cmim 16.5 x 16.5 um (408 fF), base on the top plate |
| base bias | rhigh w=0.5 um l=39.2 um (116.1 kohm), 52.6 ns with the coupling |
| base divider | 14 rppd units of w=0.5 um l=8 um, the base tap at 13/14 (0.9286) of vcc |

The tail follows vdd minus a VGS, so it is 1.955 mA at slow and 3.445 mA at fast. The loads are sized so that the output pole keeps 0.7 of the low-frequency swing at 4.9 GHz, with the output loaded by the DCA pair's bases, 3 fF of doubler collector and 20 fF of wiring (202 to 244 fF).

The sizing prints these budgets at every corner and the slow and cold crossing. The headroom at en is the tail headroom at the instant the pre-buffer tails turn on with the larger drive's common-mode step.

| corner | base (V) | VCE (V) | forward VBC (V) | tail headroom (V) | headroom at en (V) | drive (mV) | output drop under vcc (V) |
|---|---|---|---|---|---|---|---|
| tt | 1.295 | 0.655 | 0.170 | 0.525 | 0.440 | 148/203 | 0.1728 |
| slow | 1.076 | 0.746 | 0.023 | 0.363 | 0.281 | 89/132 | 0.1367 |
| fast | 1.496 | 0.588 | 0.295 | 0.666 | 0.577 | 233/288 | 0.2011 |
| slow_cold | 1.186 | 0.720 | 0.162 | 0.357 | 0.267 | 135/166 | 0.1359 |

VCE stays above 0.5 V and forward VBC under 0.3 V at every corner. One budget does not close: the output common mode (the drop under vcc) lies outside the DCA pair's base window of 0.1574 to 0.1871 V at slow, fast and slow_cold, because the tail follows vdd. The sizing prints this as MISSED. A tail fed from the DCA's vdd-independent reference would hold the drop, and it comes with the DCA.

The running area total in the same output is 17,969.7 um2: ring_osc 5,723.2, hbt_pair 681.8, dac 7,964.9, mirror_array 700.8, the doubler's slot estimate 1,530 (the drawn doubler is 1,428.9) and the coupling capacitors 1,369.

## Benches

Each bench drives a stand-in for the DCA pair: 8 npn13G2 a side on an ideal full-scale tail, collectors on vcc. The doubler's tail starts from zero with en.

| bench | what it runs | figures |
|---|---|---|
| carrier_tuning | 9 vctrl points from 0 to vdd, 6 ns each | fmin_ghz, fmax_ghz of the doubler output |
| carrier_startup | trims vctrl to each ring frequency on the pre-buffer outputs, then one en pulse | t_start_ps, t_stop_ps, half_carrier_dbc, h3_dbc, worst over 3.1 GHz, 3494.4 MHz and 4.9 GHz |
| carrier_mismatch | 20 fixed-seed samples at tt, one en pulse at the channel-1 vctrl | half_carrier_dbc |
| carrier_stress | one en pulse at 0.5 and 1.0 of vdd at fast | lv_max_v, the greatest voltage across any sg13_lv device |

The carrier post (`python -m albtile.benches.post carrier`) reads the doubler output, the four bases and the pre-buffer outputs. Start is the time from en to the first half cycle at 90 % of the steady carrier, and stop the time from en low to the last half cycle above 10 %. The half-carrier and third harmonic come from an FFT over whole ring periods of the steady part. tests/test_carrier_post.py checks the post against a synthetic waveform with a known offset, whose half-carrier it reads back, and against the start and stop times that a hand calculation gives for that waveform.

## Results

These figures hold the schematic. carrier_startup is from `signoff sim signoff/emitter.toml carrier_startup --schematic` on commit "Trim in five steps of 4 ns at 10 ps a step, and sweep the tuning at 10 ps a step". The others are from `signoff run signoff/emitter.toml` on commit "Add the carrier stress bench and row".

| row | limit | tt | slow | fast | result |
|---|---|---|---|---|---|
| carrier_tuning_low (GHz) | at most 2.8 | 1.441 | 1.083 | 1.903 | met |
| carrier_tuning_high (GHz) | at least 5.4 | 11.66 | 7.522 | 17.11 | met |
| carrier_start (ps) | at most 250 | 281.7 | 392.5 | 207.9 | missed |
| carrier_stop (ps) | at most 250 | 96.2 | 143.8 | 84.2 | met |
| carrier_half_carrier (dBc) | at most -30 | -31.5 | -29.2 | -33.3 | missed at slow |
| carrier_h3 (dBc) | at most -25 | -32.2 | -36.3 | -30.5 | met |
| carrier_stress (V) | at most 1.32 | | | 1.5961 | missed |
| carrier_half_carrier_mismatch (dBc), 20 samples | at most -25 | -27.4 to -16.1 | | | missed |
| the same, stretch | at most -30 | -27.4 to -16.1 | | | missed |

The least steady output over the three carriers is 269.4 mVpp at tt, 115.2 mVpp at slow and 464.0 mVpp at fast, with 57.6 mV peak at slow and 4.9 GHz.

carrier_stress names xring.xstage1.xab, drain (ip) to bulk, 1.5961 V at 0.317 ns, which is the ring's enable-edge overshoot (ring_stress in doc/ring_osc.md).

### With the drawn ring and doubler

The carrier benches run the schematic doubler, whose bases and collectors carry no wiring. The drawn doubler couples each base to the other base of its pair, and I- to Q+, by about 44 fF, and outp to outn by 91.5 fF (doc/doubler.md, Extracted capacitance). Built from the drawn ring_osc and doubler as signed off (capacitance extraction), with vctrl trimmed at each corner and the outputs on the extracted hbt_pair with the DCA's loads and tail, the carrier fails these rows:

| row | failing case with the drawn ring and doubler |
|---|---|
| carrier_half_carrier | The line at half the carrier at the outputs fails the row at every corner, far beyond the schematic's miss. The drawn doubler sets most of it, because only I- couples to Q+ and I+ and I- are loaded unequally. |
| the specification's sidelobe row | The half-carrier line lies in the row's span (DC to 4 fc) and is the largest sidelobe of a channel-1 pulse, so the row cannot be met with this doubler. The first sample of a pulse is also lost. At code zero no tail current flows, so the pair's joined emitters float up, and the first sample's current cannot pull them down within its 626 ps. |
| the specification's amplitude row | At slow the built carrier leaves the pair short of the row. Even the schematic carrier's least output (57.6 mV peak at slow and 4.9 GHz, above) is under the 87.6 mV peak that the pair is sized for at slow (doc/dca_sizing.md), and the drawn doubler's couplings load the drives and the output further. |
| carrier_stop, at the slow and cold crossing | At 4.9 GHz the output makes one hump as large as its steady peak after en falls and settles slowly, so the stop misses the row there. |

## Start and half-carrier

The carrier starts late because the ring's first edge is late. At slow, eni rises 111 ps after en, enh falls at 159 ps, and the first rail crossing comes at 365 ps. Until then |I| equals |Q|, so the doubler output is zero. The half-carrier at slow comes from the same start: the bases carry the charge of the first pre-buffer step, which the bias resistors bleed off over 52.6 ns.

| attempt | change (schematic, slow, 3.1 GHz) | start (ps) | half-carrier (dBc) |
|---|---|---|---|
| 0 | the sized design | 391.4 | -29.6 |
| 1a | enable inverters sized up (inv1 x3, inv2 x2, inv3 x2) | 343.8 | |
| 1b | enh driven straight from en | 272 | |
| 1c | enh from en and inv1 x3 | 261.6 | -32.6 |
| 2 | stage 1 rested balanced through an equalizer, with or without a middle divider | 601 to 943 | -46.8 |

Attempt 2 removed the start offset but the rails rested pulled up by the pre-buffer dividers, and stage 2's rails shorted through its shared footer or header. A fix not tried yet is to turn each pre-buffer tail on at the other channel's first edge, which removes the start charge. That would let the bias resistors shrink, which also helps the mismatch row below, but it changes the ring's start row. The attempts were scratch decks, run once, and are not kept as benches.

## Mismatch

Over 20 samples at tt the half-carrier spans -27.4 to -16.1 dBc, against -25 dBc. The samples show base offsets of up to 13.6 mV. The ideal doubler model on the same bases with the offsets removed gives -33 to -74 dBc, so the offsets are the cause. They come from the start charge, which scales as 1/R of the bias resistors, and from base current times the mismatch of those resistors.

| bias rhigh length (um) | half-carrier, slow, 3.1 GHz (dBc) |
|---|---|
| 4 | -21.5 |
| 13 | -26.1 |
| 39.2 (sized) | -29.6 |
| 80 | -30.8 |

| bias resistance | mismatch range at tt (dBc) |
|---|---|
| 116 kohm (sized) | -27.4 to -16.1 |
| 39 kohm | -28.9 to -16.7 |
| 12 kohm | -36.5 to -15.2 |

The bias sweep was run on scratch decks at slow, and the mismatch runs with `signoff sim signoff/emitter.toml carrier_mismatch --schematic` on scratch netlists.

## Crossings

The shortest carrier bench, carrier_startup, was run once outside CI on the schematic at the crossings that the specification's ranges allow, with the same 4-step trim as commit "Add the carrier stress bench and row". The passive-against-transistor crossings ran from a scratch configuration that includes signoff/emitter.toml and adds two corners, and the other two with `--at`.

| crossing | start (ps) | stop (ps) | least output (mVpp) | half-carrier (dBc) | h3 (dBc) |
|---|---|---|---|---|---|
| slow and cold: ss, -40 C, vdd 1.08 V, vcc 1.35 V | 401.6 | 144.2 | 170.7 | -34.0 | -31.1 |
| fast and hot at low supply: ff, 85 C, vdd 1.08 V, vcc 1.35 V | 276 | 100.7 | 205.4 | -30.8 | -36.2 |
| ff devices, wcs resistors and capacitors | 454 | 91.5 | 393 | -36.0 | -32.6 |
| ss devices, bcs resistors and capacitors | 376.3 | 104.6 | 123.4 | -28.2 | -34.6 |

The carrier runs at every crossing. The start misses everywhere, as at the corners. The half-carrier misses at ss with bcs passives (-28.2 dBc), the same cause as at slow. The stop of 144.2 ps at slow and cold holds the schematic doubler only. With the drawn ring and doubler the stop misses at that crossing (see With the drawn ring and doubler). These cases are not kept as rows, and are listed here and in signoff/pending.

## Faults

oversized_stage_carrier applies the oversized-stage patch (stage 2's inverters and cross-coupled pair four times wider) and must fail carrier_tuning_high. On the schematic the patched carrier reads 5.223 GHz at slow against 5.4 GHz.

## Open items

| item | state |
|---|---|
| layout | not drawn; every carrier row holds the schematic |
| wire resistance | ring_osc alone, extracted with wire resistance as the carrier will be, falls from 2.797 to 2.019 GHz at slow (doc/ring_osc.md, Wire resistance), so a carrier drawn around today's ring would miss carrier_tuning_high |
| carrier_start | 392.5 ps at slow, the ring's late first edge |
| carrier_half_carrier | -29.2 dBc at slow on the schematic; with the drawn doubler it fails at every corner, far beyond that, so the sidelobe row cannot be met with this doubler |
| first sample of a pulse | lost while the pair's emitters come down from their level at code zero |
| amplitude | at slow the built carrier leaves the pair short of the amplitude row |
| carrier_stop | met on the schematic; with the drawn ring and doubler it misses at the slow and cold crossing |
| carrier_half_carrier_mismatch | -16.1 dBc worst of 20 samples |
| carrier_stress | 1.5961 V, the ring's enable-edge overshoot |
| output common mode | outside the DCA pair's base window at slow, fast and slow_cold |
| base bias | follows the npn13G2 beta through the base current (178 mV drop at slow) |
