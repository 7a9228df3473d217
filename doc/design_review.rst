Design review
=============

The plan was taken apart before design work began by reviewers who had only the requirements and the plan. Each finding below was shown with a failing case, and the plan carries its fix. A second set of cases, found later by reading the plan and the specification, is entered at the end (S1 and S2). No limit was eased for any of them.

The last column names the bench, row or run that covers the finding. Where that part is not built yet, the finding is listed in ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Power-up deadlock. refclk comes from vx, vx needs the bias, and the bias was to be enabled by the logic after reset, so nothing toggles. A fixed 2 µs bias wait was also shorter than the 5 µs allowed for bias start-up.
     - serious
     - The enable pin starts the bias and the reference buffer directly. The logic has an asynchronous reset and waits for a bias-ready flag.
     - Bench ``bias`` (bias, refbuf and refclk from a supply ramp, row bias_start at all three corners, so at -40 and 105 °C). The logic case with refclk starting late is pending (``logic``).
   * - R2
     - The gain trim cannot resolve K_VCO. Counts at vpark ± 0.2 V over 64 cycles differ by 2.7 to 5.0, so one count is 26% and a -30% ring reads as typical.
     - serious
     - Count 128 cycles at each end of the whole vctrl window (about 41 counts apart), giving K_VCO to ±10%.
     - Logic bench cases at K_VCO -30%, typical and +30% (pending, ``logic``). Rows bandwidth and phase_margin (pending, ``model``).
   * - R3
     - Bandwidth centred too high. A held sample waits a whole period, so the loop delay is T_ref/2, not T_ref/4, and the plan's values gave 5.0 to 7.3 MHz.
     - serious
     - Delay taken as T_ref/2 plus the transfer. Crossover 2.7 MHz, Cz 16 pF, Cp 0.3 pF, for 4.2 MHz and 63°.
     - Rows bandwidth, phase_margin and model_agreement (pending, ``model``). The loop filter carries these values (``circuits/loop_filter.spice``).
   * - R4
     - Detector gain follows the constant-gm current over temperature (0.67 to 1.39 of nominal from -40 to 105 °C at tt). The sign-off corners pair heat with high RC, which hides it.
     - serious
     - Slope-stage current with its temperature coefficient cancelled, gain budgeted at ±15%, slope calibration with the ring's 45° phase as fallback.
     - Crossing runs of the refbuf slope at tt, -40 and 105 °C (pending, ``crossings``).
   * - R5
     - Band plan. Binary 1 µm MIM units move -25%/+31% with the cap corner while the fixed capacitance does not, so the bottom band reaches only 624 MHz at ff_cold and overlap near 800 MHz at ss_hot is 2.5%.
     - serious
     - 2 × 2 µm units over the fixed node capacitance, ±8% a band, sized at the cap corners.
     - Bench ``tuning``, rows range_low, range_high and band_overlap at every corner.
   * - R6
     - Acquisition overruns the lock budget: the binary search lands within a coarse step and pull-in takes 5 to 12 µs, so lock takes 22 µs. Band 0 was never counted.
     - serious
     - The two window counts confirm the band or take its neighbour, the vpark ladder presets vctrl within 1%, and the duty trim waits for an exact-count window.
     - Row lock_time (pending, ``model``). Logic cases with the target on a band edge and at bands 0 and 31 (pending, ``logic``).
   * - R7
     - Drift after calibration. Heating from 27 to 85 °C moves ib_ring by 29%, vctrl rails, and re-acquisition on the stored band loops for ever with cal_error clear. A ratio write while locked does the same.
     - serious
     - Window comparators on vctrl (the comparator cell, two instances in ``schram_core``), a second failure reruns the search and a third sets cal_error, and a ratio write restarts. Case S1 shows that the band step this fix relied on breaks lock, so the band is now held while locked (see S1).
     - Logic cases for drift after lock, a ratio change while locked and a calibration that cannot succeed (pending, ``logic``).
   * - R8
     - The duty sensor nulls the sampled duty, not the duty of vx. At ss_hot a transmission gate's PMOS is off near 0.855 V, and the phi1b inverter and the retimer add 55 ps, so vx trims to 50.55%.
     - serious
     - NMOS samplers with boosted gates driven by matched true and complement retimer outputs. The spacing of the hold instants at the switches is budgeted at 25 ps.
     - Bench ``divider`` (row phase_spacing, at the switches, at /6, /7 and /8). The refbuf bench that measures vx after the trim search is pending (row ref_duty).
   * - R9
     - The nonoverlap generator overlaps at phi1's rising edge: phi2 fell only a gate delay after phi1 rose, so C1 stayed tied to C3 while vx moved.
     - serious
     - phi2 ends on the divider's early signal, one ring period ahead of phi1.
     - Bench ``nonoverlap`` (row nonoverlap_gap, both edges, every corner).
   * - R10
     - Gm input range at 1.71 V. An untrimmed -2% duty puts the sample common mode at 0.655 V and starves an NMOS pair's tail at ss_hot, so the loop never acquires.
     - serious
     - Gm input works over 0.5 to 1.3 V common mode and ±1.2 V differential.
     - Bench ``gm`` over that range at every corner (rows gm_sign and gm_common_mode). The closed loop at ss_hot with dtrim at both ends is pending (``crossings``).
   * - R11
     - CPU time. About 370 MOSFETs and a loop bench that re-ran every block took 33 minutes a corner.
     - moderate
     - A 2 µs closed loop, the loop bench measures only what it needs, and its ``minutes`` is set.
     - Bench ``loop``; its run time and the CI wall time are recorded in the README's results.
   * - R12
     - Budget corrections: the ring's 1/f² noise integrates to 5.9 ps through the loop's plateau (6.2 ps in all), and 5 mV of comparator offset is 5 ps of duty.
     - minor
     - Budgets corrected. The 8 ps stretch needs the ring at -90 dBc/Hz or lower.
     - Rows jitter and jitter_stretch (pending, ``model``).
   * - S1
     - Stepping the band while locked throws the loop out of lock. Near 800 MHz a band step moves the ring by about 24 MHz. The Gm stage gives at most 1.26 µA, which corrects 4 MHz at once through 20 kΩ, and needs at least 1.9 µs to move vctrl the 150 mV into 16 pF, so the detector slips cycles and the 1.28 µs count window clears lock.
     - serious
     - The band is held while locked. Drift is absorbed by a slow coarse control that the loop can follow, a ramp of the ring's fixed tail current over tens of microseconds, with a transistor run of one such correction.
     - Holds by the calculation above. The logic and the coarse current control are not built (pending, ``logic_band_hold``).
   * - S2
     - The ring can latch instead of oscillating. With both outputs of each stage equal (stage 1 both high, stage 2 both low, and so on), four inversions keep the state and only the keepers oppose it. No bench started the ring from its enable.
     - serious
     - en low forces opposite levels on the two outputs of every stage, so a release always starts from a legal state.
     - Bench ``ringstart``: release of en at every band, and starts from the equal-output state, at every corner (rows ring_start and ring_start_time).
