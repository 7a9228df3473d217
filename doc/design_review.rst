Design review
=============

The plan was taken apart before design work began by reviewers who had only the requirements and the plan. Each finding below was shown with a failing case, and the plan carries its fix. A second set of cases, found later by reading the plan and the specification, follows (S1 to S3), then the findings from reading the first transistor loop (L1 to L7), from a review of the plan's changes after it (R13 to R17), one found by the phases bench (R18), three found while the bias's trims and the wider gain trim were built (R19 to R21), one found by the refbuf bench (R22), the findings from reading the logic, model and corners (L8 to L15), and those from a review of the plan's changes after them (R23 to R27). No limit was eased for any of them.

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
     - Bench ``bias`` (bias, refbuf and refclk from a supply ramp, row bias_start at all three corners, so at -40 and 105 °C). Logic bench case ``refclk_late``.
   * - R2
     - The gain trim cannot resolve K_VCO. Counts at vpark ± 0.2 V over 64 cycles differ by 2.7 to 5.0, so one count is 26% and a -30% ring reads as typical.
     - serious
     - Count 128 cycles at each end of the whole vctrl window (about 41 counts apart), giving K_VCO to ±10%.
     - Logic bench cases at K_VCO of 157 and 445 MHz/V (``ss_hot_div8_kvco157``, ``ff_cold_div8_kvco445``) and rows bandwidth and phase_margin of the model bench. The count resolution of ±2% is not met in the worst case (0.7 to 8% in a model of the Gray-sampled count), listed with row logic_bench.
   * - R3
     - Bandwidth centred too high. A held sample waits a whole period, so the loop delay is T_ref/2, not T_ref/4, and the plan's values gave 5.0 to 7.3 MHz.
     - serious
     - Delay taken as T_ref/2 plus the transfer. Crossover 2.7 MHz, Cz 16 pF, Cp 0.3 pF, for 4.2 MHz and 63°.
     - The model bench carries the delay of half a period, the transfer and its charge share (rows bandwidth and phase_margin). Row model_agreement compares its time response with the transistor loop at every corner.
   * - R4
     - Detector gain follows the constant-gm current over temperature (0.67 to 1.39 of nominal from -40 to 105 °C at tt). The sign-off corners pair heat with high RC, which hides it.
     - serious
     - Slope-stage current with its temperature coefficient cancelled: 0.47 of ib_ref plus the gate-source voltage of an lvt device over res_high_po. Gain budgeted at ±15%. Slope calibration with the ring's 45° phase stays the fallback.
     - The model bench's detector measurement at tt with the temperature changed, and at ss_hot and ff_cold (schematic, development runs of 2026-12-21): 3.98, 4.56 and 4.50 V/rad at -40, 27 and 105 °C, -12.7% and -1.3% against ±15% (before the fix -28% and +21%). ss_hot 3.93 and ff_cold 4.98, -13.8% and +9.2%. Rows bandwidth and phase_margin of the model bench at every corner.
   * - R5
     - Band plan. Binary 1 µm MIM units move -25%/+31% with the cap corner while the fixed capacitance does not, so the bottom band reaches only 624 MHz at ff_cold and overlap near 800 MHz at ss_hot is 2.5%.
     - serious
     - 2 × 2 µm units over the fixed node capacitance, ±8% a band, sized at the cap corners.
     - Bench ``tuning``, rows range_low, range_high and band_overlap at every corner.
   * - R6
     - Acquisition overruns the lock budget: the binary search lands within a coarse step and pull-in takes 5 to 12 µs, so lock takes 22 µs. Band 0 was never counted.
     - serious
     - The two window counts confirm the band or take its neighbour, the vpark ladder presets vctrl within 1%, and the duty trim waits for an exact-count window.
     - Logic bench cases ``band_edge``, ``band_edge_narrow_overlap``, ``band_edge_overlapping``, ``band_0`` and ``band_31``, and row lock_time of the model bench, which runs the RTL around each corner's own block runs from reset at /6, /7 and /8.
   * - R7
     - Drift after calibration. Heating from 27 to 85 °C moves ib_ring by 29%, vctrl rails, and re-acquisition on the stored band loops for ever with cal_error clear. A ratio write while locked does the same.
     - serious
     - Window comparators on vctrl (the comparator cell, two instances in ``schram_core``), a second failure reruns the search and a third sets cal_error, and a ratio write restarts. Case S1 shows that the band step this fix relied on breaks lock, so the band is now held while locked (see S1).
     - Logic bench cases ``drift_after_lock``, ``ratio_write_while_locked``, ``unreachable_target``, ``duty_at_rail`` and ``gain_past_range``.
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
     - Rows jitter and jitter_stretch of the model bench (estimates). The ring reaches -99.1 dBc/Hz at 1 MHz after its fixed tail current was filtered (see the ring's design notes).
   * - S1
     - Stepping the band while locked throws the loop out of lock. Near 800 MHz a band step moves the ring by about 24 MHz. The Gm stage gives at most 1.26 µA, which corrects 4 MHz at once through 20 kΩ, and needs at least 1.9 µs to move vctrl the 150 mV into 16 pF, so the detector slips cycles and the 1.28 µs count window clears lock.
     - serious
     - The band is held while locked. Drift is absorbed by a slow coarse control that the loop can follow, a ramp of the ring's fixed tail current over tens of microseconds, with a transistor run of one such correction.
     - Logic bench case ``drift_after_lock`` (itrim steps, band held), which keeps lock through a drift of -12% at tt since steps up follow every window while whi persists. ``relock_after_drift`` (-14%) still misses, because one itrim code moves the ring by 2% at vlo but 0.22% at vhi. The bias's itrim (2.5 µA a code, bench bias, rows itrim_step to itrim_range_high) reaches the ring through its 0.5 MΩ, 5 pF filter. A linear estimate with the model's loop gives at most about 180 ps of phase error for one step at tt and ss_hot, but 240 to 270 ps for a step at vlo at ff_cold. The transistor run of one step and the drift's coverage at vhi are listed as open (``logic_band_hold``, ``itrim_coverage``).
   * - S2
     - The ring can latch instead of oscillating. With both outputs of each stage equal (stage 1 both high, stage 2 both low, and so on), four inversions keep the state and only the keepers oppose it. No bench started the ring from its enable.
     - serious
     - en low forces opposite levels on the two outputs of every stage, so a release always starts from a legal state.
     - Bench ``ringstart``: release of en at every band, and starts from the equal-output state, at every corner (rows ring_start and ring_start_time).
   * - S3
     - bias_ready had no driver or window. Lock follows it, so a late rise can miss 20 µs; tied high, the search can start before the bias settles.
     - moderate
     - The logic's port table gives both.
     - Row lock_time, at 2 µs only.
   * - L1
     - The detector's boosted sampler gates reach about 3.3 V, and booster devices saw more than 1.8 V between terminals.
     - serious
     - Booster devices on boosted or dipping nodes are thick oxide. The retiming flops are transmission-gate master-slave flops with dummies and 8 fF on their held nodes. The hld inputs sit on the rail side of the NOR stacks, with clamps. The late pull-downs are thick oxide, and div carries 6 fF.
     - Bench ``stress``, row detector_stress (1.95 V) at every corner. The margin at ff_cold is about 6 mV.
   * - L2
     - K_VCO at 800 MHz spans 157 to 445 MHz/V over the corners, past the 3-bit gain trim.
     - serious
     - A 5-bit trim of 6.06:1 (0.40 to 2.42 µA/V at tt), a 2-bit output leg times a 3-bit geometric diode, steps of 4.6 to 6.7% at every corner, target product 30.
     - Bench ``gm`` (rows gm_trim_range, gm_trim_step and gm_trim_monotonic at every corner), rows bandwidth and phase_margin of the model bench with the code that the gain rule picks, and row lock_corners of the loop bench with the preset code that the rule picks from the tuning bench's slope at 800 MHz.
   * - L3
     - The loop deck preset a node that does not exist (``xcore.xlf.z``).
     - minor
     - The node that exists (``vz``), and the loop bench fails on ngspice's warning.
     - Bench ``loop``.
   * - L4
     - The loop values were set for gains the first loop did not measure, and its bandwidth sat in the row by chance.
     - moderate
     - The model, fed by block runs at the corner, puts the ring's noise above the reference path's up to 25 to 45 MHz, so the highest bandwidth that the spreads allow is best. Cz went to 20 pF and Cp to 0.25 pF, and the target product to 30.
     - Rows bandwidth and phase_margin of the model bench, listed as open where missed.
   * - L5
     - The loop ran at reltol 2e-3 with trtol 10 and about 35 points a ring cycle, and single edges scattered by 3 to 8 ps.
     - moderate
     - A run of the locked loop at reltol 1e-4 with 50 or more points a cycle (``make tight-loop``).
     - At tt the tight run settles along the bench's tail to 1.01 ps of wander against the bench's 2.27 ps. At ff_cold it gives 5.28 ps against the bench's 16.48 ps, and the bench now runs at the kit's default tolerances, which give 5.38 ps from the same start (see the loop's notes).
   * - L6
     - The Gm stage's offset was measured on an earlier version only.
     - minor
     - Bench ``gm_offset``, ten mismatch samples at four codes, with the Gm stage's degeneration halved.
     - Row gm_offset (±100 mV, 29 ps of static phase error). The stage's narrower input range makes it saturate in pull-in, which the model's time response now carries from the stage's measured transfer (row model_agreement).
   * - L7
     - In lock the held difference scatters by 65 mV from cycle to cycle in a noiseless run.
     - serious
     - The stress bench places the holds at the null of the held difference by secant steps. At the null the open-loop held difference repeats within 0.36 mV at every corner, so the loop's scatter is not a detector error at a fixed phase and stays with L5.
     - Bench ``stress``, row held_scatter (3.5 mV, 1 ps of detected phase), at every corner.
   * - R13
     - The search set cal_error at 600 MHz at ff_cold, where the slowest band runs near 690 MHz at mid-window.
     - serious
     - The search's exit test is the window-end counts of the final band or a neighbour, and the search runs at ptrim 10, so the final band holds the target low in its window. Where band 31 at vlo (or band 0 at vhi) still misses the target, the search steps itrim.
     - Logic bench cases ``ff_cold_div6_below_slowest_mid``, ``band_31``, ``ff_cold_div8_kvco445``, ``ff_cold_div6_band_31_above_target`` (locks at itrim 14, but after 21.89 µs, listed with row logic_bench) and ``band_31_past_itrim_range``.
   * - R14
     - The gain trim could not hold K_VCO·Gm to the bandwidth's budget.
     - serious
     - Window-end counts with a least-squares slope over each window, a 5-bit trim of about 5 to 7% a step over 6:1, and the code from the slope at the park code, with the chord taken as 32 codes, the same rule in the RTL and ``schram/gain.py``.
     - Logic bench cases ``ss_hot_div8_kvco157`` (gtrim 24) and ``ff_cold_div8_kvco445`` (gtrim 4), rows gm_trim_step and bandwidth. No calibration case ends in cal_error (gain).
   * - R15
     - The reference duty budget did not close with a 5-bit trim and a search that can stop a step from the null.
     - serious
     - A 6-bit trim of about 0.1% a step with a last decision that rounds, and ε budgeted at 15 ps.
     - Bench ``refbuf`` (row ref_duty) and bench ``divider`` (row phase_spacing). The duty null sits high by the samplers' common-mode pedestal, the bench loses its placement at ff_cold, and the 0.5 µs between steps is short (see the reference buffer's notes). All three are listed as open.
   * - R16
     - A relock on the stored band failed once itrim had moved.
     - moderate
     - A relock redoes the window counts and ptrim at the present itrim.
     - Logic bench case ``relock_after_drift``, listed with row logic_bench because one itrim code moves the ring by only 0.22% at vhi, so the drift it applies is lost before the kick (see S1). Bench bias, rows park_ladder_low and park_ladder_high (ladder ends within 2.73 mV of vlo and vhi at every corner), so a relock's window counts at ptrim 0 and 31 sit on the comparators' thresholds whatever itrim holds.
   * - R17
     - The 4-bit vpark ladder stepped 1.5% at ff_cold.
     - minor
     - A 5-bit ladder, a fifth R-2R section with legs shortened by the code inverters' on-resistance.
     - Bench bias, rows park_ladder_step and park_ladder_monotonic (largest step 25.9, 24.7 and 27.4 mV at tt, ss_hot and ff_cold), and the logic bench (vpark within 1% in every locked case).
   * - R18
     - The 0 to 90 degree skew reached -15.09 ps in one of ten samples at ss_hot, from the mismatch of the p0 and p90 taps on slow ring edges.
     - serious
     - The stage 1 and 3 taps at twice the width.
     - Bench ``phases``, row skew, ten samples at every corner.
   * - R19
     - The drift trim of the ring's fixed current moves the ring by about 2% a code at vlo but 0.22% at vhi, so the drift at a fixed band and vctrl (-17.5 to +19.1% at 1.3 V over temperature and supply) is covered at the bottom of the window only.
     - serious
     - Not made. Near vhi the stages' delay no longer follows the tail current (the whole tail scaled by ±20% moves band 16 at tt by -5.7% and +4.0% at 1.3 V, against +9.5% at 0.5 V for +20%), so a trim of the whole tail current would not cover it either. The logic steps itrim up every window while whi persists, which tracks -12% at tt.
     - Tuning bench runs at the temperature and supply ends (tt models), and logic bench cases ``drift_after_lock`` and ``relock_after_drift``, listed with row logic_bench and as ``itrim_coverage``.
   * - R20
     - One itrim step at vlo at ff_cold moves the ring by 3.2 to 3.8%, and through the 2.08 µs filter the locked loop's phase error reaches an estimated 240 to 270 ps, at the detector's linear range.
     - moderate
     - A longer filter time constant with a longer hold after each step, or a smaller step, once the trim of R19 is chosen.
     - ``make itrim-step`` runs the loop bench's closed loop with one itrim step once it has settled. At ff_cold, 16 to 15 at the bench's lock point (vctrl 0.79 V) moved the phase by -80 ps, and vctrl from 0.790 to 0.805 V over the 4 µs after the step (schematic, 2026-12-21). The step at vlo is not run (``logic_band_hold``).
   * - R21
     - With the Gm stage's degeneration halved for its offset, the stage is linear to only about ±0.35 V of held difference, so the loop's pull-in ramps at a steady 35 to 40 ps a cycle and a linear model misses the transistor settling by 35 to 39%.
     - moderate
     - The model's time response carries the stage's large-signal transfer, measured at the corner.
     - Row model_agreement of the loop bench.
   * - R22
     - Both held samples sat about 36 mV low from the samplers' charge, because the dummies on hld act while the switch still conducts. The duty sensor's mean compared with vmid does not cancel this, so the trim ended 0.2 to 1% high.
     - serious
     - Late dummies on a delayed hld, which act after the switch has opened. Replica samplers for the comparator's reference were rejected (gate oxide stress on a thin replica, load on vmid, thick oxide does not track the thin switch).
     - Bench ``refbuf`` (row ref_duty, open) and bench ``stress`` (detector_stress, held_scatter), runs of 2026-12-21.
   * - L8
     - Drift in lock is not followed. One itrim code moves the ring 2 to 3.8% at vlo and 0.22% at vhi, and each step in lock is a phase hit of 80 ps measured at ff_cold and 240 to 270 ps estimated at vlo.
     - serious
     - A continuous centring path that integrates vctrl against vpark on Cs and moves a current added to the ring's fixed tail, with band and itrim held in lock. Not built yet.
     - Listed as ``centring_path``, ``itrim_coverage`` and ``logic_band_hold``, and with row logic_bench (case ``relock_after_drift``).
   * - L9
     - The logic waits 0.5 µs between duty-trim steps while the duty sensor's rc needed about 2.1 µs, and the refbuf bench restarts every step from its operating point, so neither saw it.
     - serious
     - The sensor is a static preamp on the held samples with no rc, the reference buffer's input bias settles in about 80 ns, the logic counts its first decision a full 0.5 µs after dtrim moves (53 refclk cycles), and the logic's plant sees the duty as it was 0.5 µs earlier.
     - Bench ``duty_step`` (the first step, 100000 to 110000, at every corner): rows duty_step_decisions (no wrong decision among the 16 after the wait) and duty_step_residual (held mean within 1 mV of its settled value, -0.06, -0.33 and -0.02 mV at tt, ss_hot and ff_cold in ``signoff sim`` runs of 2026-12-21, schematic). Row lock_time (17.71, 17.20 and 17.85 µs, model bench runs of the same day). A test in ``tests/test_plant.py`` holds the RTL's wait, the plant's figure and the step bench's wait to one value.
   * - L10
     - One of 30 ref_duty samples sat at 50.55% with its cause not found, and the spacing of the hold instants was measured without mismatch.
     - serious
     - The refbuf bench prints the spacing of its final run. At ss_hot the ten samples' duty follows their spacing at 1.06% for each 100 ps about a common 50.29% (0.05% rms), so the spacing explains why sample 2 (now 50.51%) lies above the others, but not the common 0.29%.
     - Rows ref_duty and hold_spacing, both open; the per-sample table is in the design notes (Duty sensor and trim settling).
   * - L11
     - The ring bank's off units float, and the switch junctions pump their plates 0.3 to 0.42 V below ground every cycle, which drifts the ring over microseconds after a start or band step.
     - moderate
     - Every plate has a minimum NMOS hold in weak inversion beside its switch, biased from a replica on 2.6% of the ring's fixed current, so an off plate rides from about -0.07 V to its node's swing and settles within 0.2 µs. The switches are folded and wider, unit 0 is a half-size unit and the force devices are folded, which keeps band 0's 800 MHz point at ss_hot at vctrl 0.873 V. A first hold through res_xhigh_po is kept in the history (commit e7b3af7).
     - Bank bench at every corner (rows bank_plate_low, bank_stress, bank_drift_start and bank_drift_step, over 2 µs after each event), tuning rows and the loop at every corner; figures in the design notes (Bank plate holds).
   * - L12
     - Lock wander of 9.64 ps at tt against the 10 ps limit is set by the settling tail and L11's drift inside a 1.2 µs run.
     - serious
     - L11, a run that ends settled, and one 3 µs run at reltol 1e-4 (``make long-loop``). With the new duty sensor and filter resistor the loop bench at tt gave 6.01 ps.
     - Rows lock_typical and lock_corners (6.01, 6.75 and 6.17 ps in the CI rehearsal of commit 00de5d7). ``make long-loop`` at tt (2026-12-21, schematic): the error falls along the tail until about 1.4 µs and then holds within 0.4 ps with no pattern, 0.147 ps over the last 20 cycles (design notes). The bench's 1.2 µs run still carries 2.6 ps of the tail, listed as ``loop_run_settled``.
   * - L13
     - The detector was sized against wire estimates of 0 to 10 fF a node, and its first drawing measured 12 to 47 fF, which parted the hold instants on the extraction.
     - serious
     - Put the drawn figures into the schematic's estimates, resize, then draw. A first resizing with each net's extracted capacitance held phase_spacing, nonoverlap_gap, detector_stress and held_scatter but drove the duty trim to its top code and missed lock_typical at tt. A second, with sampler 2's booster settled on vx's high level, held hold_spacing in 28 of 30 samples but missed lock_corners at ss_hot with 15.36 ps of wander and ran the trim to its top code there. Both are kept in the history and not in this tree. The drawing follows the netlist, and its third floorplan brings the second resizing's timing nodes to within its estimates but for gate1 and gate2.
     - ``signoff/detector.toml``: DRC, LVS, extraction and row hold_spacing on the extracted detector at every corner (``doc/layout.rst``). Listed as ``detector_layout``, ``detector:lvs``, ``detector:spec:hold_spacing``, ``detector:faults:booster_well_on_other_top`` and ``detector_dc_state``.
   * - L14
     - CI took 58 to 84 minutes on eight cores against the 30 aimed at.
     - moderate
     - 45 minutes or less on a clean clone. Not reached: the rehearsals of commits 00de5d7 and f8cb688 took 77 and 78 minutes, the second with the bank bench added, and the divider bench's ten samples a corner on the ring's own clocks added 103 minutes of core time to the refbuf bench's 229. The divider and nonoverlap benches now take wider step limits that move their figures by 0.2 ps at most, while the refbuf bench's 20 ps limit already reads the held samples 7.6 mV low and cannot be widened (design notes, Run time of the sign-off benches).
     - Listed as ``ci_wall_time`` and ``loop_run_time``, with the wall time of the last rehearsal in the README.
   * - L15
     - The logic is one 880-line module, and the model and lock-time scripts import each other.
     - minor
     - One module a function, and the import circle broken. Not done yet.
     - Listed as ``logic_modules``.
   * - R23
     - With the duty sensor's real settling the trim took 13.9 µs and lock 26.6 to 27.6 µs, and the lock budget summed to 20.4 µs item by item.
     - serious
     - Sensor settling within 0.5 µs at every corner (L9), and the budget taken on the worst measured path, 18.0 µs.
     - Bench ``duty_step`` and row lock_time, as for L9.
   * - R24
     - An itrim write during the search reaches the ring through the fixed-current filter (2.1 to 3.5 µs), so an itrim round costs 3.9 µs.
     - moderate
     - Bypass the filter for about 0.3 µs after each itrim write. Not built yet.
     - Listed as ``itrim_filter_bypass``.
   * - R25
     - Holding the off bank plates at vdd either shorts the bank or forward-biases a junction and overstresses the off switch at 1.89 V.
     - serious
     - Hold near mid-supply through a high impedance (ωRC of 30 or more at 600 MHz), as built for L11: the holds pass a few tens of nA while a plate is high and conduct only when it dips below ground, which is an estimated ωRC of about 80 for unit 0 and more for the others.
     - Bank bench, rows bank_plate_low and bank_stress (on and off switches and holds), with the tuning rows range_low, range_high and band_overlap.
   * - R26
     - With mismatch the hold spacing passes 25 ps only about half the time, and at /7 the ring's own duty error enters the spacing through ckb, which no bench saw.
     - serious
     - The divider bench runs on the ring's own ck and ckb with ten mismatch samples. Nominal spacing is 4.41, 10.21 and 1.47 ps worst at tt, ss_hot and ff_cold, and the samples spread from -29.6 to +19.6, -49.7 to +30.1 and -18.8 to +13.6 ps, equally at 6, 7 and 8, from the retiming flops' minimum-size slave gates and the samplers' unequal boost. The ring's share at /7 has a sigma of 4.6 to 6.2 ps. The resized detector kept in the history (L13) narrowed the spread to 28 of 30 samples within 15 ps.
     - Rows phase_spacing (met) and hold_spacing (ten samples within 15 ps, open), divider bench runs of 2026-12-21 (schematic).
   * - R27
     - A path whose span is 1.2 times the drift in all leaves part of it on vctrl when a part calibrated cold warms to 105 °C.
     - serious
     - Each half of the centring range covers 1.2 times the whole drift at the highest vpark, and Cs is preset to mid before a search rerun. Not built yet.
     - Listed as ``centring_path``.
