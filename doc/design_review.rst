===============================
rimstone-shaper design review
===============================

1 Findings
==========

The architecture plan was read against the specification before any circuit
was designed. The findings below each carry a failing case that was worked
through by hand, the fix taken into the plan, and the bench or run that covers
it now. Cases R10 to R13 came from a second reading of the plan and the
specification, also without simulation.

The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Cross-coupled arrays sample every weight twice, 10 ns apart, the
       second time not bottom-plate sampled; a charge 1 ns after an instant
       reads 5.4 % of peak off.
     - serious
     - Phase 2 shorts the top plates of both arrays together; the early
       phase 1 edge (p1e) is the one sampling instant; CF is 252 units.
     - wf and wfsum; in run ci-1221 the WF error is at most 3.42 % of
       peak (slow_cold) and 1.04 % over five mismatch seeds
   * - R2
     - The CSA rest level moves from 0.5 V to 0.97 V over the corners, so a
       full-scale charge leaves an NMOS-input driver without headroom at
       slow_cold.
     - serious
     - Coupling capacitor Cc clamped to VCLAMP at reset; driver A follows s,
       driver B buffers VCLAMP; PMOS-input drivers.
     - inl and frame at slow_cold and fast_hot; ci-1221 meets function at
       every corner, INL is 0.746 % at slow_cold and pending
   * - R3
     - Mid-rail switches at 0.5 V are near threshold at slow_cold: CSA reset,
       top plates, phase-2 short and the integrator output short are too
       slow, and wake-up from a pad at VDDA takes tens of microseconds.
     - serious
     - Bootstrapped minimum-length NMOS for each such switch; switch tables
       with Ron·C at slow_cold in each cell; p+ junction holds the pad at
       VDDA in power-down.
     - wake from a pad at VDDA at every corner (at most 0.036 % in ci-1221);
       frame, whose pedestal and charge frames follow a full-scale frame
   * - R4
     - Switches frozen for AC leave the OTA inputs, the CMFB node and the CSA
       input without a DC path, and a closed CSA reset reads 40 degrees low.
     - serious
     - Loop benches hold the operating point with DC-only paths, break the
       loop with a probe, measure the CSA in the window state and cross-check
       with a small-step transient.
     - csa_loop, ota_loop, buf_loop, each met at every corner in ci-1221
   * - R5
     - Minimum-length complementary input pairs overlap only above about
       1.44 V at slow_cold, so the output buffers have a dead band at 1.08 V.
     - serious
     - Input pairs of L near 1 um sized to overlap at slow_cold.
     - buf_loop at three input levels (at least 62.1 degrees in ci-1221);
       inl at slow_cold, pending
   * - R6
     - 70 uA drivers slew the array too slowly and leave 0.4 % to 0.65 % INL
       at slow_cold.
     - serious
     - Half the phase-1 step with R1; drivers of about 140 uA.
     - inl at slow_cold, pending; the drivers draw about 178 uA at typ
   * - R7
     - A 112-flop weight bank clocked at 100 MHz draws about 0.4 mA that no
       budget counted.
     - serious
     - The bank shifts on sck only; the frame register takes one gated clock
       pulse per load; the flow reports the sequencer current and the goal
       active_total adds it.
     - seq_flow and active_total (pending)
   * - R8
     - The ENC budget left out the output buffers' kT/C, and the white term
       does not fall in the 160 ns mode.
     - minor
     - Buffer Miller capacitors of 1 pF or more; SPEED switches a
       band-limiting capacitor on the CSA output; enc160 printed unmet if
       over 900 e.
     - model rows enc20 and enc160 (pending)
   * - R9
     - The wf bench at three corners and five mismatch seeds would take most
       of the CI time.
     - serious
     - The mismatch row uses the short wfsum bench, which reads 15 plateaus
       from the integrator for one charge that arrives just after the first
       sampling instant (a charge before the window is removed by the clamp);
       each bench prints its run time.
     - wfsum, run times in the README
   * - R10
     - A charge injected only 2 ns after each instant hides a slow front end:
       2 ns before an instant it misses the step by up to 8 % of peak.
     - serious
     - The judged wf bench steps the charge through one whole period at the
       largest weight (six points from 6 ns before to 14 ns after its sampling
       instant) and compares with one target curve from the programmed weights
       and the nominal front-end response (two poles of 4.35 ns, fitted at
       typ), fixed for all corners.
     - wf
   * - R11
     - Between frames the controls are undefined; a boosted reset switch held
       on through a long idle loses its boost to leakage.
     - serious
     - Idle holds reset and clamp on; the sequencer opens the boosted
       switches for one cycle every 32 cycles and at frame start.
     - wake (first frame after 2 us of idle from a pad at VDDA); no run yet
       starts with the boost capacitors discharged
   * - R12
     - SPEED is latched for the sequencer but reached the CSA band limit
       directly, so a SPEED change mid-frame corrupts that frame.
     - serious
     - The sequencer drives the CSA band limit from its latched SPEED.
     - frame (SPEED changes in the middle of a 20 ns mode frame, whose gain
       still meets function_typ in ci-1221)
   * - R13
     - sload in mid-frame changed the weights of the running frame.
     - serious
     - sload toggles a request that is synchronised to CLK; the bank is
       copied by one gated clock pulse at the next frame start; sck is not
       allowed between sload and that copy.
     - seq_tb (pending)

2 Findings on the first channel
===============================

The first whole channel (run ci-1221) was read at a design review, and four of
its findings were measured on the schematic at the time. Each finding below
carries its failing case, the fix taken and the bench or run that now covers
it. Figures name their runs, which the README lists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Unfiltered bias gates in the CSA (sink mirrored 26:1 from 10 uA) gave
       9.4 ke rms in the 20 ns mode at typ, CSA alone.
     - serious
     - Every bias gate of the CSA sampled during reset and held through the
       window; wider input device, quieter gain-boost amplifier (design
       notes 2.6, 2.7).
     - csa_noise and its own row csa_enc20 (at most 1500 e) at every corner
   * - D2
     - The terms beyond the CSA were estimated at about 1.2 ke, so the
       channel sat near 2.2 ke at fast_hot.
     - serious
     - A noise budget per contributor from ``.noise`` runs of each block at
       fast_hot and closed forms (design notes 5); buffer and driver
       redesigns.
     - noise_blocks and csa_noise; the budget total is pending
   * - D3
     - The 160 ns mode frame used 0.2 pC only. The 155 mV leakage ramp that
       the finding quoted is 0.16 mV (100 pA over 2.56 us on 1.6 pF); the
       range that the 160 ns mode must hold is the full 0.4 pC.
     - minor
     - The 160 ns mode charge frame of the frame bench carries 0.4 pC and
       prints the lowest level of s (s_min_160_v).
     - frame, function rows, both modes
   * - D4
     - bias_start measured the 1 us supply ramp, not the start-up, with small
       diodes as loads.
     - serious
     - Time from the end of the ramp and from the EN step, the real cells as
       loads, and a second case with a 10 us ramp; the figure is the later.
     - bias_start
   * - D5
     - wf swept only around sample 1, and its charge before the window was
       clamped away.
     - serious
     - wf reads all 16 integrator partial sums of every frame and the output;
       its sweep sits around the WF peak (before and after the last sample
       ahead of the sign change), and its zero point comes after the clamp
       opens.
     - wf and wf_steep
   * - D6
     - ota_pm read 56.1 degrees at fast_hot with no wire load in the OTA.
     - serious
     - Estimated wire loads in the OTA and on op and on, larger CMFB
       capacitors, shorter recycling mirrors (design notes 2.11).
     - ota_loop at every corner
   * - D7
     - INL 0.746 % at slow_cold.
     - serious
     - The cause was the output buffers still settling in the hold and a
       slow CM loop, not the OTA cascode (design notes 2.12); larger CMFB
       capacitors and a buffer redesign.
     - inl at every corner
   * - D8
     - The first 160 ns mode frame after a SPEED change read a pedestal
       26.6 mV off the next one at slow_cold.
     - serious (measured)
     - The band-limit capacitor always holds the rest level of x (design
       notes 2.8); a 24-cycle reset in the 160 ns mode (design notes 2.9).
     - frame: each mode's charge frame is the first after a change, and
       speed_change_pct compares its integrator steps before the charge with
       the next frame's
   * - D9
     - 180 CPU minutes for a whole run, and wf and inl past their time-out on
       a slower machine.
     - serious
     - trtol restored, reltol 2e-3, a faster serial load, a reset-state
       operating point, fewer frames per deck, softer pin edges, digital
       pins, a slower CMFB refresh in idle and trtol 12 (design notes 4.3 to
       4.7).
     - cpu_min of every channel bench, README results (run ci-1222h: 50.6
       CPU minutes, longest deck 3.48)
   * - D10
     - Bootstrapped switch gates reach 2.0 V to 2.5 V on lv devices, with no
       measure of which terminal pair sees it.
     - serious until measured
     - stress bench over a frame at fast_hot; switches redesigned where a
       pair exceeded 1.32 V.
     - stress and its own row gate_stress
   * - D11
     - A steep zero-sum weight set read 8.0 % of peak at slow_cold.
     - serious (measured)
     - A faster CSA (more gm in the input device) and a nominal front end of
       two damped poles fitted to it; a steep set in weights/steep.txt.
     - wf_steep and its own row wf_error_steep at every corner

3 Findings on the schematic channel
===================================

The schematic channel of run ci-1222h was read at a second design review,
which reproduced its figures on a clean clone and measured E6, E7, E9 and E10
on the schematic under several solver settings. Each finding below carries
its failing case, the fix taken or the reason for none, and the bench or run
that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The budget took the OTA's gate noise through the signed weights with
       one half-scale spectrum, although every transfer leaves abs(w) Cu vn
       on CF, and the OTA's input pairs (L = 0.2 um) put its 1/f corner near
       3.4 MHz.
     - serious
     - The budget sums the 16 transfers and the hold as correlated samples
       with abs(w) and each code's own spectrum, from the 203 kHz that the
       pedestal subtraction sets (design notes 5). Input pairs at L = 0.5 um
       and mirrors at 0.55 um with a ratio of 1.875: 1/f corner 722 kHz at
       fast_hot, OTA term 946 e to 657 e (design notes 2.20).
     - noise_blocks (make noise, runs noise-1223a to noise-1223c), ota_loop
   * - E2
     - Every back-end term was referred through the nominal Cf, 6 % high at
       fast_hot and 12 % low at slow_cold.
     - serious
     - noise_blocks simulates the CSA's charge gain at its corner, and every
       term is referred through it.
     - noise_blocks at every corner
   * - E3
     - About half of the CSA's white noise power at fast_hot comes from
       neither its input device nor its sink.
     - serious
     - Not yet addressed. The gain-boost amplifier's path through the sink
       is the first suspect (design notes 2.7).
     - csa_noise and csa_enc20
   * - E4
     - The integrator swung 0.44 V differential at full scale where the OTA
       allows about 0.58 V, and the wf zero point carried only 0.2 pC.
     - serious
     - CF of 194 units (design notes 2.19); the wf zero point carries 0.4 pC,
       whose partial sums reach the negative full scale; buf_loop also
       judges VDD/2 +-0.3 V. No single-type buffer pair covers the range at
       slow_cold (design notes 2.21).
     - inl, frame, wf, buf_loop
   * - E5
     - Current is the weakest noise lever, and the levers that cost no
       current were not taken in order.
     - serious
     - CF and the OTA's 1/f are taken (2542 e to 2221 e at fast_hot, design
       notes 5). The other levers (a driver output capacitor, a pole at x in
       the 20 ns mode) are not yet addressed.
     - the noise budget, then the model
   * - E6
     - The WF figure at slow_cold was mostly solver error (5.09 % at the
       channel decks' setting, 3.88 % converged).
     - serious (measured)
     - The WF decks include benches/wf_solver.sp with reltol 5e-4 and trtol
       7, which reltol 5e-4 with chgtol 1e-16 confirms (design notes 4.9);
       inl moved to reltol 1e-3 and trtol 7, and every other deck was
       compared at its tightest corner.
     - wf, wf_steep, wfsum at every corner
   * - E7
     - A 4 pC charge leaves the next frame up to 16 % of full scale off at
       slow_cold, with the clamp switch's junctions forward-biased.
     - serious (measured)
     - Not yet addressed.
     - none yet
   * - E8
     - The steep set read 4.58 % at slow_cold at the channel decks' setting.
     - minor (measured)
     - wf_steep runs at the converged setting and samples the worst phase
       of its sweep, where it read 6.04 % at slow_cold. The cause was the
       bias core's supply sensitivity, which widened the spread of the
       front-end speed, and the core is now cascoded (design notes 2.22):
       3.06 % at the new worst phase in run ci-1223c.
     - wf_steep and its own row wf_error_steep
   * - E9
     - The mismatch gain spread was half solver error (sigma 1.84 % against
       0.99 % over six seeds).
     - serious (measured)
     - make mismatch at the converged setting: gain sigma 0.81 % over 30
       seeds (run mm-1223b, design notes 7). The source of the remaining
       spread is not yet addressed.
     - make mismatch; function
   * - E10
     - ngspice's defaults are not converged for every injection time (up to
       7.04 % of peak at typ in a 2 ns sweep).
     - serious (measured)
     - make sweep runs a 2 ns sweep over one period around the sign change
       and the largest code of both weight sets at every corner (design
       notes 8), and wf and wf_steep sample the worst phase that it finds.
     - make sweep, wf, wf_steep

4 Findings at the range crossings
=================================

The drawn core was run at the fast and typical corners at 1.08 V and 85 C,
which no earlier run covered. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E11
     - INL 1.00 % at ff and 0.59 % at tt, 1.08 V, 85 C: driver A below its
       floor and the OTA cascodes out of saturation.
     - serious (measured)
     - vclamp at 7 VDDA/16 with a wider clamp switch, wider folding
       cascodes, CF of 220 units (design notes 2.23).
     - inl_low_supply_hot
   * - E12
     - Output buffer margin near 55 degrees at ff, 1.08 V, 85 C when the
       OTA in the hold drives it.
     - minor (measured)
     - Miller capacitor 1.8 pF, the inverting input a port for the loop
       break (design notes 2.24).
     - buf_ota_pm, buf_ota_pm_low_supply
   * - E13
     - The README gave the WF error with no target, and called failing
       crossings not run.
     - minor
     - The results section states the WF target and the crossings' figures.
     - README
