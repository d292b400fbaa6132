Design review
=============

This table keeps the findings of the emitter's design review, of the later review cases, and of the review of the oscillator change. A finding is covered when the named test or sign-off row exists and runs in CI. "Not built yet" means that the part, its test or its run does not exist yet, and the item stands in signoff/pending.

Architecture review
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - R1
     - With R_L = 200 ohm and 6 mA at tt the conducting collector sat at 0.78 V under a base near 1.38 V, so VCE was 0.27 V and the base-collector junction 0.6 V forward.
     - serious
     - R_L = 50 ohm, and I_FS = 10.863 mA for 375 mVpp with a soft 2 VT drive. The sizing code reports VCE, forward VBC and DAC headroom at tt, slow, fast and the slow-and-cold crossing, with the base bias in the middle of the window that closes them (doc/dca_sizing.md).
     - The budget tests in tests/test_dca.py, with a case just past each limit and one whose budget does not close. The amplitude and codes benches are not built yet.
   * - R2
     - A vdd-referenced DAC reference spread I_FS 2 to 1 (4.1 mA at slow, 8.3 mA at fast), and 3.4 mA at slow and cold reads 275 mVpp.
     - serious
     - A vdd-independent reference voltage across an rppd of the load's kind.
     - Not built yet (reference, amplitude bench).
   * - R3
     - The tuning budget missed both rows on its own arithmetic (3.12 GHz fmin at fast, 4.875 GHz fmax at slow) before extraction.
     - serious
     - Sub-block targets after extraction of 2.8 GHz at fast and 5.4 GHz at slow, an identical load on every stage.
     - Rows ring_tuning_low and ring_tuning_high on the extracted ring_osc at three corners, and the oversized_stage fault. Both stages drive an identical pre-buffer, I and Q.
   * - R4
     - A hard-switched carrier's third harmonic at 10.48 GHz is -9.5 dBc, inside the mask beyond 0.8/Tp.
     - serious
     - The sidelobe figure spans DC to 4 fc, and the pair is driven band-limited. The pre-buffer is a CML stage with a limited swing, not a CMOS driver.
     - The FFT post-processing test on a synthetic square carrier under the channel-1 envelope (tests/test_pulse.py) reports the third harmonic at 10.48 GHz as the highest sidelobe, 9.5 dB down. The pulse bench is not built yet.
   * - R5
     - With en low the output held a full-scale DC level, and the stop time at the lowest carrier was about 270 ps at tt.
     - serious
     - en switches the pre-buffer tails, so both outputs rise to vdd and the bases rest balanced. Start and stop are timed on the I and Q outputs at ring frequencies of 1.55, 1.7472 and 2.45 GHz.
     - Rows ring_start and ring_stop on the extracted ring_osc.
   * - R6
     - The level-shift buffer put sg13_lv devices across vcc (1.65 V to the substrate at fast).
     - serious
     - The pre-buffers sit on vdd and drive the bases through cmim capacitors. Only rppd, cmim and npn13G2 devices touch vcc.
     - The ring_osc schematic has no vcc port. The stress check is not built yet (see C5).
   * - R7
     - Dropping one of several parallel load units raises R_L and the amplitude, so a minimum-only row cannot fail.
     - serious
     - The amplitude figure is the symmetric swing.
     - Not built yet (amplitude bench, dropped-load fault).
   * - R8
     - Switched-off DAC units kicked the shared 10 pF gate line by 17 to 85 mV at the channel-1 steps.
     - serious
     - Current-steering units whose source stays saturated, and a staircase run at 626 ps a step.
     - Row dac_step_error on the extracted dac (bench dac_staircase), which compares each settled channel-1 level with its DC value (doc/dac.md). The bit drivers and the stiff gate-line driver come with the DCA.
   * - R9
     - Always-on CML and sleep cycling broke the energy budget (about 10 mW between pulses).
     - serious
     - en switches the ring footers and the pre-buffer tail, and energy and static power are reported apart.
     - Row ring_standby holds ring_osc to 1 uA with en low. The pulse and standby benches of the emitter are not built yet.
   * - M1
     - A grid-only patch fails LVS before the spec row that it is meant to fail.
     - minor
     - Spec entries patch grid and devices together where an LVS-failing extraction cannot be simulated.
     - The msb_half fault patches the DAC map's grid and counts together and must fail dac_monotonic. The load faults are not built yet.
   * - M2
     - Common centroid was never checked.
     - minor
     - A centroid check on every map, with a case just off centre.
     - albtile.checks.centroid on every map (`make centroid`), with maps just inside and just past its 0.75 pitch tolerance in tests/test_centroid.py (doc/compiler.md).
   * - M3
     - Waking from sleep was not benched.
     - minor
     - The standby bench measures wake_ns.
     - Not built yet.
   * - M4
     - The CI time was not measured.
     - minor
     - The first signed-off block times an extracted tuning run.
     - doc/ci_budget.md.
   * - M5
     - The pair's 3 sigma offset with two instances a side is about 7.8 mV.
     - minor
     - The stretch row asks 10 mV. The estimate leaves out the emitter resistance, which the kit's area mismatch scales too, and two instances of Nx=3 a side give 15.5 mV in the hand calculation and 17.4 mV in 60 runs. The pair has four instances of Nx=3 a side (doc/dca_sizing.md).
     - Row pair_offset on the extracted hbt_pair, 30 samples at tt. The hand calculation is tested in tests/test_dca.py and the bench's sign and scale in tests/test_pair_bench.py.
   * - M6
     - The pulse's own -3 dB width is about 325 MHz, not the 499 MHz channel bandwidth of Table I.
     - minor
     - The model checks the channel mask and reports bw3 and bw10 without comparing them to 499 MHz.
     - The pulse model gives 323 MHz for channel 1 (doc/pulse_model.md). A strict expected-failure test records Table I's 499 MHz as a miss of the paper.
   * - M7
     - Numerical integration of the triangular and sample-and-hold envelopes disagrees with eq. (9) and (13) as printed.
     - minor
     - Each closed form is tested against numerics.
     - The model uses A^2 tau_P / (6 Z_L) and tau_S in eq. (13). Strict expected-failure tests record the printed forms of eq. (8), (9), (12) and (13) as misses of the paper (doc/pulse_model.md).

Second review cases
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - S1
     - A ring whose tails are all off rests balanced, so its start depends on chance asymmetry (about 1 ns to grow from 5 mV to 200 mV at 3.1 GHz).
     - serious
     - Fixed. While en is low four force devices hold all four rails in the stopped state (y1 high, y1b low, y2 low, y2b high), so the ring starts from a full-swing logic state.
     - Rows ring_start and ring_start_mismatch (20 fixed-seed samples at tt).
   * - S2
     - A start and stop taken on one-period windows read 230 ps for an output that stays silent until 300 ps after en.
     - serious
     - Fixed. The start is the first instant at 90 % of the steady amplitude in the first half cycle from which every later extremum stays at 90 %, and the stop is the later of the last crossing of 10 % and the envelope's fall through 10 %. No window is used.
     - tests/test_measure.py (the silent-start case reads 357 ps and fails a 250 ps limit).

Oscillator change
-----------------

The architecture's CML NAND ring was replaced by a ring of two pseudo-differential CMOS stages, because no CML ring that was tried reached the slow corner's target. The change was read against the specification by a reviewer who had no part in it. The table gives each finding's state after the ring moved to half the carrier (doc/ring_osc.md).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - C1
     - The two-stage inverter ring tops out below the row: 2.53 GHz at slow after extraction against 4.9 GHz.
     - serious
     - Fixed. The ring runs at half the carrier and an npn13G2 stage is to double it. The gated quadrature ring reaches 2.81 GHz at slow after extraction against its 2.7 GHz target.
     - Row ring_tuning_high on the extracted ring_osc at three corners, and the oversized_stage fault.
   * - C2
     - The loop has four inversions, so a common-mode state (y1 = y1b, y2 = y2b) is stable, and a latched ring draws current with no carrier.
     - serious
     - Fixed. The cross-coupled pair has a footer, switch and header as strong as the inverters'. With half-size ones the common-mode state held at fast and at tt, and the row caught it.
     - Row ring_common_mode: started in the common-mode state at 0.5, 0.75 and 1.0 of vdd, the rails swing at least 1 V by the third ns.
   * - C3
     - Starting from the rest state, stage 1 first collapses into the common-mode state, and the start takes 403 to 694 ps.
     - serious
     - Fixed. en low drives all four rails (y1 high, y1b low, y2 low, y2b high), the tails start on the rest state, and the headers are tuned with the footers, so the rails' edges are alike and every half cycle holds 90 % from the start.
     - Rows ring_start (17.8 to 42.4 ps after extraction) and ring_start_mismatch.
   * - C4
     - With en low, the force device fights the footer path and the pre-buffer bias draws current: 0.1 to 0.6 mA.
     - serious
     - Fixed. Separate footers and headers for the inverters and the cross-coupled pair leave no path in the rest state, and en switches the bias. sleep turns the header mirror and the dividers off.
     - Row ring_standby with sleep high: 53 nA at most after extraction. Row ring_awake holds the current with sleep and en low to the sizing code's bound.
   * - C5
     - At fast, nodes rise above 1.32 V at the en edges.
     - minor
     - Still open. In one extracted en pulse at fast the reworked ring's nodes reach 1.64 V (equalizer middle node) and -0.18 V (tail nodes), and the outputs 1.52 V. Each node's greatest excursion and its cause are in doc/ring_osc.md (Overshoot at fast).
     - Row ring_stress on the extracted ring_osc at fast: 1.5194 V from ip to the bulk of a pre-buffer input device, listed in signoff/pending.
   * - C6
     - The product request asks for a NAND-gated ring.
     - minor
     - Fixed. Each rail is a NAND2 or NOR2 of en and the loop, whose series devices are the shared footer switch and header switch.
     - The schematic, LVS.

Carrier change review
---------------------

The architecture moved the ring to half the carrier with an npn13G2 doubler, and a reviewer read the change. ring_osc is built, and the carrier (ring, coupling, base bias and doubler) is built as a schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - D1
     - Driven hard, the doubler switches the DCA pair and the third harmonic returns at -10.3 dBc.
     - serious
     - The pre-buffers drive the bases softly, through a replica-biased swing near 80 mV. The swing follows vdd minus a VGS, so it spans 68 to 112 mV over the corners. The DCA pair is sized to steer tanh(1) of its tail at the carrier's peak, as an ideal pair does at 2 VT. Its emitter resistance raises the drive that this takes to 56 to 88 mV peak over the corners (doc/dca_sizing.md), which the doubler must give. The doubler and the third-harmonic row are not built yet.
     - Rows ring_swing_low and ring_swing_high (100 to 140 mV). The pair's drive and swing are compared with ngspice in tests/test_dca_simulation.py. Row carrier_h3 holds the doubler output to -25 dBc (-30.5 dBc at fast on the carrier's schematic, doc/carrier.md). The h3 row at the DCA output is pending with the DCA.
   * - D2
     - A NAND2/NOR2 stage may keep the ring under its slow target (a projected 1.97 to 2.21 GHz).
     - serious
     - Fixed with a larger ring core after a first layout reached 2.50 GHz, and again in the reworked ring with a core 1.6 times the landed one's. The attempts are listed in doc/ring_osc.md.
     - Row ring_tuning_high: 2.80 GHz at slow after extraction.
   * - D3
     - en opening both switches of every DAC unit kicks the gate line.
     - serious
     - Every DAC unit steers its current to tail or dump and is never switched off by a code (doc/dac.md). The bit drivers that steer every unit to the dump while en is low, and the sleep switch, come with the DCA.
     - Row dac_step_error for the code steps. The en and sleep steering is listed in signoff/pending (the DCA rows).
   * - D4
     - The doubler tail has no headroom at start at slow and cold, because the pre-buffer common mode falls by half its swing when its tail turns on.
     - serious
     - The doubler's sizing budgets the tail headroom at the instant en turns the pre-buffer tails on, with the larger drive's common-mode step, at every corner and at slow and cold (0.267 V at slow_cold, doc/carrier.md).
     - The doubler budget in `python -m albtile.sizing`, which prints a budget that does not close as MISSED. The carrier benches start the tail from zero with en.
   * - D5
     - DAC headroom dips at each doubler crossing.
     - minor
     - Not built yet (DCA).
     - Listed in signoff/pending.
   * - D6
     - The amplitude row cannot see a carrier that collapses into edge pulses.
     - minor
     - Not built yet (amplitude bench).
     - Listed in signoff/pending.

Drive review
------------

A second reading of the carrier plan ran the extracted ring's base waveforms through an ideal doubler and short decks of the kit's npn13G2 mismatch model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - D7
     - The extracted I and Q drives give a half-carrier of -21 to -26 dBc and a third carrier harmonic of -6 to -22 dBc through an ideal doubler, and differ by up to 20 % in amplitude.
     - serious
     - Fixed by the rework: tuned headers, divider-fed degenerated pre-buffers and the mirrored slice layout, with each pre-buffer output kept in its own half (doc/ring_osc.md, Drive rework).
     - Rows ring_balance (1.012 at most), ring_half_carrier (-35.9 dBc at most) and ring_h3 (-35.1 dBc at most) at every corner after extraction.
   * - D8
     - A soft doubler turns a 2 mV base offset into a -28 dBc half-carrier at 85 mV drives.
     - serious
     - The drive window is raised to 100 to 140 mV, and the sizing picks 8 instances a phase from 20 fixed-seed VBE draws (-27.7 dBc at 120 mV, doc/carrier.md).
     - Rows ring_swing_low and ring_swing_high, and carrier_half_carrier_mismatch over 20 samples. That row misses on the schematic (-16.1 dBc), because the base offsets come from the bias resistors, and stands in signoff/pending.
   * - D9
     - Tuned headers alone keep the sag between edges.
     - minor
     - The pre-buffer's response is changed in the rework: a linear, degenerated pair after a divider passes the rails' shape on instead of squaring it.
     - The D7 rows.
   * - D10
     - Four doubler instances a phase miss a 30 dB half-carrier over 20 samples.
     - serious
     - The doubler has 8 instances a phase. The mismatch of the doubler's own devices keeps the half-carrier at -27.7 dBc or better in the sizing's 20 draws, but the bench's samples miss because of the base bias (doc/carrier.md, Mismatch).
     - Row carrier_half_carrier_mismatch and its stretch row at -30 dBc, both pending.
   * - D11
     - Separate tuned devices per rail slow the ring and turn MOS mismatch into half-carrier.
     - serious
     - The tuned footers and headers stay shared by both rails of a stage, drawn as two halves of one device. A scratch variant with the en switches per rail and the tuned devices still shared gave -34.0 dBc of half-carrier at slow on the schematic against -36.9 dBc, and was dropped.
     - Row ring_tuning_high. The mismatch half-carrier row comes with the doubler.
   * - D12
     - A mirror-biased header stalls the ring at vctrl = 0.
     - minor
     - rhigh floors beside the tuned footers and headers keep the ring running at vctrl = 0 (0.85 GHz at slow after extraction).
     - The tuning bench's lowest point (ring_tuning_low).
   * - D13
     - A doubler started off balance shows a false half-carrier.
     - minor
     - The carrier benches start the doubler's tail from zero with en, and measure the half-carrier over the steady part only.
     - Rows carrier_start and carrier_half_carrier (doc/carrier.md), pending while the carrier's layout is missing.
   * - D14
     - The area budget is out of date.
     - minor
     - The sizing keeps a running total from the built cells and the sized counts: 17,969.7 um2 so far (doc/carrier.md). The reworked ring_osc alone is 5,723 um2, against the 1,700 um2 that the architecture (Budgets) allots to the ring and pre-buffers (doc/ring_osc.md).
     - The emitter's area row, pending.
   * - D15
     - The drawn doubler couples neighbouring base tracks by 44 fF and outp to outn by 91.5 fF, so the carrier's half-carrier fails at every corner.
     - serious
     - Not drawn yet: shield tracks or a wider track pitch (doc/doubler.md).
     - Listed in signoff/pending.
