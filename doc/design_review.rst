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
     - R_L = 50 ohm and I_FS = 7.5 mA for 375 mVpp. The sizing code is to report VCE, forward VBC and DAC headroom at every corner and crossing.
     - Not built yet (DCA sizing, amplitude and codes benches).
   * - R2
     - A vdd-referenced DAC reference spread I_FS 2 to 1 (4.1 mA at slow, 8.3 mA at fast), and 3.4 mA at slow and cold reads 275 mVpp.
     - serious
     - A vdd-independent reference voltage across an rppd of the load's kind.
     - Not built yet (reference, amplitude bench).
   * - R3
     - The tuning budget missed both rows on its own arithmetic (3.12 GHz fmin at fast, 4.875 GHz fmax at slow) before extraction.
     - serious
     - Sub-block targets after extraction of 2.8 GHz at fast and 5.4 GHz at slow, an identical load on every stage.
     - Rows ring_tuning_low and ring_tuning_high on the extracted ring_osc at three corners, and the oversized_stage fault. Both stages drive an identical pre-buffer input (one real, one dummy).
   * - R4
     - A hard-switched carrier's third harmonic at 10.48 GHz is -9.5 dBc, inside the mask beyond 0.8/Tp.
     - serious
     - The sidelobe figure spans DC to 4 fc, and the pair is driven band-limited. The pre-buffer is a CML stage with a limited swing, not a CMOS driver.
     - Not built yet (pulse bench and its FFT post-processing test).
   * - R5
     - With en low the output held a full-scale DC level, and the stop time at the lowest carrier was about 270 ps at tt.
     - serious
     - en switches the pre-buffer tail, so both outputs rise to vdd and the bases rest balanced. Start and stop are timed on the oscillation envelope at 3.1 GHz, 3494.4 MHz and 4.9 GHz.
     - Rows ring_start and ring_stop on the extracted ring_osc.
   * - R6
     - The level-shift buffer put sg13_lv devices across vcc (1.65 V to the substrate at fast).
     - serious
     - The pre-buffer sits on vdd and drives the bases through cmim capacitors. Only rppd, cmim and npn13G2 devices touch vcc.
     - The ring_osc schematic has no vcc port. The stress check is not built yet.
   * - R7
     - Dropping one of several parallel load units raises R_L and the amplitude, so a minimum-only row cannot fail.
     - serious
     - The amplitude figure is the symmetric swing.
     - Not built yet (amplitude bench, dropped-load fault).
   * - R8
     - Switched-off DAC units kicked the shared 10 pF gate line by 17 to 85 mV at the channel-1 steps.
     - serious
     - Current-steering units whose source stays saturated, and a staircase run at 626 ps a step.
     - Not built yet (DAC, codes bench).
   * - R9
     - Always-on CML and sleep cycling broke the energy budget (about 10 mW between pulses).
     - serious
     - en switches the ring footers and the pre-buffer tail, and energy and static power are reported apart.
     - Not built yet (pulse and standby benches). See C5 below for the static current that ring_osc still draws with en low.
   * - M1
     - A grid-only patch fails LVS before the spec row that it is meant to fail.
     - minor
     - Spec entries patch grid and devices together where an LVS-failing extraction cannot be simulated.
     - Not built yet (DAC and load faults).
   * - M2
     - Common centroid was never checked.
     - minor
     - A centroid check on every map, with a case just off centre.
     - Not built yet (compiler).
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
     - The stretch row asks 10 mV.
     - Not built yet (pair bench).
   * - M6
     - The pulse's own -3 dB width is about 325 MHz, not the 499 MHz channel bandwidth of Table I.
     - minor
     - The model checks the channel mask and reports bw3 and bw10 without comparing them to 499 MHz.
     - Not built yet (pulse model).
   * - M7
     - Numerical integration of the triangular and sample-and-hold envelopes disagrees with eq. (9) and (13) as printed.
     - minor
     - Each closed form is tested against numerics.
     - Not built yet (pulse model).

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
     - Fixed in the changed ring. While en is low a force device holds stage 1 in its stopped state (y1 high, y1b low), so the ring starts from a full-swing logic state. No mismatch samples are run on the start row yet.
     - Row ring_start. Mismatch samples on the start row are not run yet.
   * - S2
     - A start and stop taken on one-period windows read 230 ps for an output that stays silent until 300 ps after en.
     - serious
     - Fixed. The start is the first instant at 90 % of the steady amplitude in the first half cycle from which every later extremum stays at 90 %, and the stop is the later of the last crossing of 10 % and the envelope's fall through 10 %. No window is used.
     - tests/test_measure.py (the silent-start case reads 357 ps and fails a 250 ps limit).

Oscillator change
-----------------

The architecture's CML NAND ring was replaced by a ring of two pseudo-differential CMOS stages, because no CML ring that was tried reached the slow corner's target (see doc/ring_osc.md). The change was read against the specification by a reviewer who had no part in it. The findings and their state are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - C1
     - The two-stage inverter ring tops out below the row. Without load or wiring it reaches 4.09 GHz at slow (6.41 at tt), whatever the widths, and 2.96 GHz with the DCA input stand-in. After extraction it reaches 2.53 GHz at slow.
     - serious
     - Still open. Resizing cannot reach 4.9 GHz. Running the ring at half the carrier and doubling in the pre-buffer is the suggested way, and a study of ten variants reached 5.34 GHz at slow with a split footer (doc/ring_osc.md).
     - Row ring_tuning_high, pending with its best figure.
   * - C2
     - The loop y1, y2, y1b, y2b has four inversions, so a common-mode state (y1 = y1b low, y2 = y2b high) is stable. With half-size cross-coupling the rest state fell into it at en for vctrl above 0.62 to 1.02 V, depending on the corner, and a latched ring draws 1.7 to 2.8 mA with no carrier. The bisection trim then reads f = 0 and runs to the top.
     - serious
     - Partly fixed. The cross-coupled pair is now 0.75 of the inverter, and the extracted tuning sweep at tt oscillates up to vctrl = 1.2 V. The trim result is now checked against its target, and a missed trim fails the start and stop rows instead of timing another carrier. Common-mode suppression is still open.
     - Rows ring_tuning_low, ring_tuning_high, ring_start and ring_stop.
   * - C3
     - Starting from the rest state, stage 1 first collapses into the common-mode state, and the start takes 403 to 694 ps (tt and fast, 3.1 and 4.9 GHz).
     - serious
     - Still open. The suggested fix is a rest state that drives all four rails directly (y1 = 1, y1b = 0, y2 = 0, y2b = 1), for example with a NAND2 stage 1 on en.
     - Row ring_start, pending.
   * - C4
     - With en low, the force device pulls y1 down through the floating shared footer node against the cross-coupled PMOS (123 to 579 uA), and the pre-buffer bias branch draws 86 to 265 uA. Standby leakage misses its 1 uA stretch row by over 100 times.
     - serious
     - Still open. The fix for C3 removes the footer path, and the bias branch is to be switched with en or sleep.
     - Not benched yet (standby bench). Listed in signoff/pending.
   * - C5
     - At fast, ring rails reach 1.350 V at the en fall and pre-buffer outputs 1.389 V at the en rise, above the 1.32 V that an sg13_lv device may see.
     - minor
     - Still open. The stress check must state whether it judges transients, and a pre-buffer whose tail is steered into a dummy load keeps its output common mode constant across en.
     - Not built yet (stress check).
   * - C6
     - The product request asks for a NAND-gated ring, and the changed ring gates with footers and a force device.
     - minor
     - Still open. A NAND2 stage 1 on en is also the fix for C3 and C4.
     - Listed in signoff/pending.
