Design notes
============

Each note is a failure met while the blocks were designed or the loop was closed, with its cause and its fix. Figures name the run that showed them. All runs are schematic simulations in ngspice with the kit's combined models.

Loop closure
------------

The loop was first closed on behavioural blocks (``dev/loop_behavioural.sp``, then ``dev/swap.py`` with every block behavioural). It locked from 400 ps in about 0.6 µs with a wander of 1 ps. Blocks were then swapped for their transistor cells with ``dev/swap.py --transistor``.

Behavioural deck stopped with a segmentation fault
   Cause: ib_cmp had a current source and nothing else on it, because the comparators take no bias current, so the matrix was singular and ngspice crashed in transient rather than report it. Fix: the stand-in bias ends ib_cmp in a resistor. The transistor bias ends it in its own mirror, which simply saturates.

Behavioural ring failed its operating point
   Cause: the phase node of the stand-in ring is a 1 F capacitor with a current source, with no DC path while en is low. Fix: a 1 GΩ leak.

Sampling instants moved by the tracking time constant
   Cause: a sampler of 1 kΩ into 100 fF tracks a 2 V/ns ramp 100 ps late, so the held value is that of an earlier instant and the loop settles with the hold 100 ps after the reference crossing. Fix: none needed. The offset is static, the same on both edges, and does not enter the wander.

Loop would not pull in from 1 to 5% of frequency error
   Cause: the sampling detector gives no frequency information, so with the ring a few percent off the two samples beat, their difference averages to zero over a beat, and vctrl only swings about its start (transistor loop at tt, ``build/dev`` runs with the ring at 846 and 811 MHz). Fix: the closed-loop bench presets vctrl as the logic's vpark trim would, from the free-running ring measured in the same deck with the crystal held off, to within 0.1% of 800 MHz.

Ring frequency settles after release
   Cause: the first ring's tail switches kicked its bias line at release, and the frequency was 5 to 7% low for about 20 ns, so a preset taken in that time was 1% off. Fix: the ring keeps its tails on (see the ring's notes), and the bench counts ring cycles from 45 ns.

vctrl kicked by the window comparators
   Cause: the StrongARM input devices on vctrl pulled about ±50 mV onto vctrl at every comparator clock, because vctrl has only Cp (0.3 pF) in front of the 20 kΩ resistor. Fix: each comparator looks at its signal through an RC of a few hundred nanoseconds in ``schram_core`` (200 kΩ and 0.5 pF on vctrl, 2 MΩ and 0.2 pF on each of v3 and v4), so a latch's kick and its reset average out before they reach the filter or the held samples.

Sampling instants taken at phi1
   Cause: the detector's phi1 output is high for 4.5 ns of the 10 ns at /8, while the sampler gates hold 5 ns apart, so phase errors taken from phi1 carried a 250 ps offset between the two edges. Fix: the bench aims the start from the falling edge of the first sampler's gate.

vx timed at the samplers' kick
   Cause: in lock the samplers switch just as vx crosses mid-supply, and their kick moved that crossing by up to 13 ps from cycle to cycle (13 ps peak to peak at 0.9 V against 2.6 ps at 0.6 V, development run at tt). Fix: the reference edges are the crystal's zero crossings moved by the buffer's delay, which is taken once, on the third edge, because the buffer's first two edges come up to 190 ps early while its input coupling settles.

One edge a cycle is noisy
   Cause: a single hold instant a cycle moved by 3 to 8 ps (standard deviation) from one cycle to the next in development runs at tt, enough to fill the 10 ps wander limit alone. The ring's period scattered by 1.5 to 2 ps in the same runs, which points at the integration steps rather than the circuit. Fix: each cycle's phase is that of clk0, the circular mean of its eight rising edges against the crystal, which is the output that the PHY uses and averages the scatter of single edges.

Loop rang at about 1 MHz
   Cause: the Gm stage's mirrors (w 4, l 4 µm, 20 units on the diode) put about 2.7 pF on a node carrying 1 µA, a pole near 2 MHz, so the Gm stage lagged 43° at 1 MHz and 91° at 2.5 MHz, right at the crossover. The transistor loop at tt went from 141 ps of error into a growing swing of ±900 ps with a 1 µs period. Fix: small mirror units, which leave the Gm stage within a few degrees at the crossover (see the Gm stage's notes).

Gm input capacitance shares the held charge
   Cause: the Gm stage's input pair (w 50, l 0.5 µm, four units) put about 180 fF on v3 and v4, against C3 = 25 fF and C1 = 100 fF, so each transfer moved only a third of the new sample and added a pole near 6 MHz. Fix: a smaller input pair (see the Gm stage's notes).

The kit's models need its spinit
   Cause: sign-off runs ngspice with the kit's ``spinit`` (``ngbehavior=hsa``), which changes how multi-finger devices are read, and scratch decks without it gave a different vx fall slope (2.08 against 1.73 mV/ps). Fix: every scratch run and the loop bench copy the kit's ``spinit`` into the run folder as ``.spiceinit``.

Closed loop over 15 minutes at tt
   Cause: the 2 µs transient of about 60,000 time points took 894 s of ngspice time in a CI run with the default sparse solver, and the whole bench 17 minutes. Fix, first attempt: every deck solves with KLU, which gives the same time points 1.6 to 1.8 times faster (a 110 ns pre-run of the loop at tt took 53 s against 33 s with the same 3214 time points, and the ring frequency agreed to 5 parts in 10⁹), and the run stopped at 1.5 µs. The bench then took 12.5 minutes at tt alone, but 17.5 minutes in the CI run of 2026-12-20, where the refbuf, phases and model benches kept all eight cores busy (899 s of ngspice time, 20 ms a time point against 13.5 ms on a lighter machine). Second attempt: the run stops at 1.2 µs. With the re-centred filter the loop settles within about 1 µs at tt and ss_hot (wander 3.4 and 11.7 ps read at 1.0 µs, 2.4 and 1.8 ps at 1.2 µs, from the same CI runs), In the next CI run (2026-12-20, 40 minutes in all) the loop bench took 9.1 minutes at tt, 9.0 at ss_hot and 13.8 at ff_cold. At ngspice's default tolerances (see "Wander wanders with the window") it took 26.3, 20.8 and 27.1 minutes in the CI rehearsal of 2026-12-21 (commit dbf0c54), with every other bench sharing the eight cores: the 15-minute target at tt is not met, and the row stays listed.

Preset of the zero lost
   Cause: the loop deck set ``.ic`` on ``xcore.xlf.z``, a node that does not exist (the zero capacitor's node is ``vz``). ngspice only warns, so the zero started from the operating point. Fix: the node that exists, and the loop bench fails on the warning.

Preset of vctrl dropped by the transient op
   Cause: with the late dummies and the refbuf's new slope current, ngspice found the loop deck's operating point at ss_hot only by its transient op, which drops ``.ic``. vctrl then started from the operating point, the free-running ring ran at 734.2 MHz with vctrl preset to 0.86 V and 733.2 MHz at 1.32 V, and the loop bench stopped because the ring did not speed up with vctrl (CI rehearsal of 2026-12-21). Fix: vctrl and the zero's node are held at the preset by a source that acts only in the first nanosecond, before the ring's release. The same pre-run then gave 799.76 MHz at 0.86 V.

Wander wanders with the window
   Cause: after the loop has settled, the clk0 phase at tt still moves by about ±6 ps over a few hundred nanoseconds, so the peak-to-peak over the last 20 cycles is 3 to 10 ps depending on where the run ends (3.0 ps at 2 µs, 9.7 ps at 1.5 µs, loop bench at tt with the first detector and filter). With the new blocks the tt run settles to 0.57 ps at 1.5 µs, while at ff_cold the phase still moves by about 10 ps over 0.3 µs (21.3 ps of wander, CI run of 2026-12-20). Open-loop runs of the detector at a fixed phase show no cycle-to-cycle scatter of the held samples at either tolerance (see the detector's notes), and in the loop the falling sample follows the ring's own edge error of about 3.5 ps a period, so the time-step control of the free ring is the likely cause. At tt the loop deck was run again at reltol 1e-4 with a 25 ps step limit (168,000 time points, about 165 a ring cycle, 30 minutes), from the same preset and crystal delay as the loop bench run at tt of 2026-12-20 (wander 2.27 ps). It settles along the same smooth tail, to a phase 6.3 ps away, with 1.01 ps of wander over the last 20 cycles, so at tt the bench's figure is the end of the settling plus about 1 ps of time-step error, and no meander is seen. ``make tight-loop`` (``dev/tight_loop.py``) makes the same run from any loop bench folder. At ff_cold the loop bench gave 16.48 ps (2026-12-21, 39,512 time points). From its preset and crystal delay the tight run (reltol 1e-4, 25 ps step limit, 143,634 points, 35 minutes) gives 5.28 ps, and a run at the defaults (reltol 1e-3, trtol 7, 40 ps step limit, 44,118 points, 13 minutes on a shared machine) gives 5.38 ps, each settling smoothly. Fix: the loop bench runs at ngspice's defaults. The same bench then gave 7.38 ps at tt, 10.01 ps at ss_hot and, with the refbuf's new slope current, 7.61 ps at ff_cold (2026-12-21, 13.2, 11.4 and 14 minutes on a shared machine), where the looser options had given 7.1, 4.1 and 16.48 ps. At ss_hot the phase is still settling at the end of the run (see the next entry).

Ring frequency drifts after its start
   Cause: with the crystal off and vctrl held, the ring at ss_hot (band 8) runs 798.96 MHz 0.15 µs after its release and 799.51 MHz at 1.15 µs, a drift of 0.07% that slows over the run. The plates of the bank's unselected units float behind their off switches, and the stage's swing couples them 0.3 to 0.42 V below ground, where the switch's drain junction clamps them. Their mean rises from 0.03 to 0.12 V (unit 0) and from 0.47 to 0.58 V (units 1 to 4) over the run as the clamp pumps them, which changes the load the ring sees (development run of the loop deck at ss_hot without the crystal, schematic, 2026-12-21). The loop follows the drift with a phase error that shrinks as it slows, so the last 20 cycles at ss_hot still settle by about 10 ps. Fix: not made. The unselected plates need a DC bias that keeps them off the junction's clamp (a weak, gated pull to a mid-supply level), which also stops the forward-biased junction injecting into the substrate every cycle. In the chip the bank has run for several microseconds at its band before lock, so the drift is a start-up effect of the bench and of every band step in the search.

One itrim step in lock
   ``make itrim-step`` (``dev/itrim_step.py``) runs the loop bench's deck from a finished bench run, steps itrim from 16 to the code given at the end of the bench's run and goes on for 4 µs through the ring filter's ramp. At ff_cold, with the loop locked at vctrl 0.79 V, a step to 15 moved the phase by at most -80 ps, well inside the detector's 250 ps, and vctrl moved from 0.790 to 0.805 V (schematic, 2026-12-21, 146,989 time points at the bench's former tolerance). The step at vlo, where a code moves the ring by 3.2 to 3.8% at ff_cold, is not run.

Reference buffer and bias
-------------------------

vpark ladder at five bits
   Cause: four bits stepped 53 mV, 1.5% of the ring's frequency at ff_cold, past the 1% that acquisition needs. Fix: a fifth R-2R section, a feedback resistor of 0.46 R, and 2R legs shortened by the code inverters' on-resistance of about 3 kΩ, without which the most significant step was 22.2 mV against 26.2 mV. The ladder steps 25.65 to 25.90 mV at tt, 23.74 to 24.66 mV at ss_hot and 26.96 to 27.36 mV at ff_cold, with its ends within 2.73 mV of vlo and vhi (bias bench, schematic, 2026-12-20).

Drift trim of the ring's fixed current
   Design: ib_ring is 10 µA plus 2.5 µA a code of itrim, so the reset code 16 gives the former 50 µA and the range is 20 to 174% of it at every corner. Each unit is steered to ib_ring or to ground, so a code step puts no kick on the bias line that the refbuf and Gm currents share. The steered-off units cost 63 to 73 µW at code 16.

Drift trim reaches the bottom of the window only
   Cause: the fixed current is a small share of the ring's tail current once the vctrl converter conducts, so one itrim code moves the ring by about 2% at vctrl 0.5 V, 0.57% at 0.9 V and 0.22% at 1.3 V at tt (3.0 to 3.8% at vlo at ff_cold). At a fixed band and vctrl the ring drifts by -17.5 to +19.1% at 1.3 V between 105 °C at 1.71 V and -40 °C at 1.89 V (tuning bench on tt models at those temperatures and supplies, 2026-12-20), which itrim covers at the bottom of the window only. The logic bench's plant carries this dependence on vctrl. With steps up every window while whi persists, ``drift_after_lock`` (-12% at tt) keeps lock, with itrim from 16 to 28 and vctrl back at 1.19 V. ``relock_after_drift`` (-14%) still loses lock, because itrim 30 leaves vctrl at 1.43 V (logic bench, model, 2026-12-21). A trim of the ring's whole tail current would not cover the top of the window either. With every tail mirror scaled by 0.8 and 1.2, band 16 at tt moved by +9.5% at vctrl 0.5 V (for the 1.2 scale), +5.5% at 0.9 V and -5.7% and +4.0% at 1.3 V (development runs of the ring with its bias and drivers, schematic, 2026-12-21), because near vhi the stages' delay is no longer set by the tail current. Covering ±19% there would need the tail current to move by about ±75%. Fix: not made. The drift has to be taken where the ring still follows its current (a tracking window below vhi) or by a trim that acts on the stages' delay itself.

Bias start-up stuck at 9 µA at -40 °C
   Cause: the start-up device injected into the NMOS diode and found a false equilibrium with the core half on. Fix: the start-up device pulls the PMOS gate line down directly, sensed by an lvt device.

Long PMOS units failed the model check at ss
   Cause: pfet_01v8 at w 0.42 µm and l 20 µm gives a negative Pclm at ss, and multi-finger devices with 0.42 µm fingers at l 4 µm failed the same way. Fix: l 15 µm, and units repeated with ``m`` rather than ``nf``.

Slope stage kicked vx
   Cause: with the current-source switches at the output, charge sharing gave a 13 V/ns step on vx. Fix: the switches sit at the rails, and 0.8 pF of MIM holds each mirror gate.

Slope-stage mirror ratio off
   Cause: the switch drop in the output branch spoiled the 1:19 ratio. Fix: each diode branch carries a one-finger copy of its switch.

Duty-trim units mirrored wrongly
   Cause: trim units at another length than their diode. Fix: the trim DAC has its own long-length diodes.

vpark from a current DAC drifted with temperature
   Cause: the beta multiplier's current times a resistor is proportional to absolute temperature (70.7, 89.1 and 110.5 mV at -40, 27 and 105 °C across one unit), so a DAC fed from it would move the 0.8 V span of vpark by -21% to +24%. Fix: a 4-bit R-2R ladder from the enable-switched supply, buffered by a two-stage amplifier referred to vmid, so vpark tracks vhi and vlo. The bias went from 85 devices to 33.

vpark slow to fall
   Cause: a 20 µA output sink slewed a full-scale fall in 1.07 µs at tt and 1.57 µs at -40 °C. Boosting its gate helped but the recharge at enable drew on the beta multiplier and left ib_ring 1.7% low 2.5 µs after en. Fix: a plain 30 µA sink, paid for with a higher ladder resistance.

vmid kicked by code steps
   Cause: the vpark amplifier disturbed vmid by ±50 mV at a code step, and the DAC's supply current through the enable switch moved it by 1.4 mV with the code. Fix: 1 pF on vmid, and an enable switch of twice the width with the top resistor re-trimmed (0.9 mV).

Trim stepped 0.16% a code
   Cause: the 5-bit trim's figures came from a crystal crossing zero at 0.5 V/ns, while the loop's crystal crosses at 0.38 V/ns. Fix: six bits of units of a twentieth of the trim current, 0.095% a step at tt (46.9% at code 0, 50.06% at 100000, 52.88% at 111111, development run of the buffer with its bias).

Carry into dtrim5 went backwards at ss_hot
   Cause: a minimum switch dropped 0.65 V carrying 32 units and pushed them into triode, so the replica fell 1.2 mV from code 31 to 32. Fix: switches of 1, 2 and 4 µm on bits 3 to 5.

Cut-off trim units stored charge
   Cause: a unit switched off charged its drain towards vdd and dumped that charge into the replica when switched on, so an alternating code delivered nearly the higher code. Fix: unselected units are steered to ground.

vx duty followed the hold placement
   Cause: vx's slope rises from about 1.6 to 3.9 mV/ps once a sampler lets go, so at code 100000 at tt the duty was 49.7% with the hold 24 ps before the crossing and 48.9% with it 52 ps after. Fix: the refbuf bench places the holds as the locked loop would, with the two held samples equal, and places them again after every search step.

Duty comparator read the spread of v3 and v4
   Cause: at ff_cold, sample 1, with the held samples 55 mV apart, the comparator decided high with their mean 3.8 mV below vmid, and the search ended a code low. Fix: the bench re-places the crystal after every step. In the loop v3 - v4 sits at the Gm offset over Gm, so part of that offset reaches the duty trim. This is not yet quantified.

Trim search settling
   Cause: the logic waits 0.5 µs between search steps. In a schematic run at tt a step from code 32 to 48 left the duty sensor's RC 72 mV (9 codes) short after 0.5 µs, 31 mV after 1 µs and 13 mV after 1.5 µs. The RC's time constant is about 0.56 µs, after about 0.15 µs of the buffer's input bias. The refbuf bench starts each step settled. Fix: not made. The wait must be about 2.1 µs, or the RC about 0.1 µs for 0.5 µs to be enough. A sensor RC of 0.1 µs (385 squares) moved the comparator's threshold from +1.2 to +3.4 mV of held mean above vmid to +5 to +9.5 mV, because the kick and reset no longer average out at the held samples, and the search at tt without mismatch ended at dtrim 37 (50.19%) against 36 (50.14%) (development runs of 2026-12-21). The RC stays at 0.56 µs.

Trim search decided on samples held at the rails
   Cause: at ff_cold the refbuf bench lost its hold placement. The first placement run took a gate1 edge from the retimer's operating point, 9.34 ns into sample 10, before the ring clocks start. Each search step restarts from its code's operating point, where the divider can start in another state (sample 3 held 0.04 and 1.82 V at code 48). Where ngspice finds that point only by its transient fallback, the ``.ic`` preset of the duty sensor's RC is dropped (0.43 V against 1.06 V). Five of ten searches ended at 46.50 to 53.41% (CI run of 2026-12-20). Fix: the refbuf bench holds 16 latch nodes of the divider at its first run's operating point for the first nanosecond, before the ring clocks start, so every step starts the divider in the same state and the placement made at code 32 holds at every code. The rounding step alternates the two codes every cycle, as the logic does, once from each code's operating point, 8 decisions each. Ten ff_cold samples gave 49.41 to 50.02% at 5.4 to 9.0 minutes a sample (signoff sim, private configuration, 2026-12-21).

Duty null above vx's mid-supply crossing
   Cause: the boosted samplers leave both held samples about 36 mV low when they open. The 4 µm dummies take back only part of the 8 µm switch's charge, and gate1's fall kicks vx while the switch conducts. v3 - v4 cancels this pedestal but the duty sensor's mean does not, so the holds settle 56 ps and 16 ps after vx's rising and falling crossings, which lengthens vx's high time by about 40 ps (tt, sample 10, code 43, schematic). Fix: a second 4 µm dummy on c1 and c2 whose gate is hld delayed by a starved inverter and an inverter, so that it turns on after the switch has opened and before the transfer (0.35 ns after hld, against 0.69 ns for the transfer at ss_hot). The dummies on hld turn on while the switch still conducts, so vx takes their charge back, which is why 8 µm dummies moved the duty by only 0.1%. A 2 µm switch on gate1 and gate2 holding vmid on a quarter of c1 gave -35 mV at tt and -26 mV at ff_cold before, and -0.5 mV at tt and +4.6 mV at ss_hot after (development runs of 2026-12-21, no mismatch, schematic). Replica samplers for the comparator's reference were rejected: a thin replica on gate2 saw 2.25 V from gate to vmid, boosted replicas drew about 9 µA from vmid (0.90 to 0.73 V), and thick-oxide replicas did not follow the thin switch.

Duty read while the buffer settled
   Cause: each bench run starts with the crystal at rest, and vx's duty rose from 49.82% at 23 ns to 50.05% at 583 ns (ff_cold, sample 4, code 50, development run of 2026-12-21). Fix: the placed final run goes on to 300 ns and the duty is read from 200 ns. The search's decisions, 15 to 160 ns into each run, still see the early duty.

Duty null off vx's crossing at the corners
   Cause: not found. The search ends where the held mean equals vmid, yet vx was 0.47% low at ff_cold (sample 4) and 0.54% high at ss_hot (sample 2) (development runs of 2026-12-21). Fix: not made.

Refbuf sample without a figure
   Cause: in the CI rehearsal of 2026-12-21, tt sample 4's last placement run at code 45 stopped with too many iterations without convergence, the holds ended 10.6 mV apart after six runs, and the bench wrote no waveform, so the sample failed. The other 29 samples ran. The convergence message follows every stop condition and is harmless; the cause was that single held pairs at code 45 scattered from cycle to cycle by up to 15 mV in difference and 8 mV in mean (21.5 to -16.4 mV over eight holds in one run), so each secant step chased a different cycle. Fix: the final placement reads the mean of five held pairs from 50 ns, as the loop averages them, and where no run comes within 2 mV the run of the smallest mean spread is made again to its end. tt sample 4 then placed within 1.0 mV after five runs and gave 49.72%; tt sample 1, ss_hot sample 2 and ff_cold sample 4 gave 50.15, 50.55 and 49.53%, as before within 0.01% (development runs of 2026-12-21, the CI rehearsal's decks with the new control section). The fallback was run once, on ff_cold sample 4's deck with the 2 mV acceptance made unreachable in a scratch copy: it made the closest of the six runs again and gave 49.54%, against 49.53% from the placed run. Its first version set the crystal and reset the deck but not the chosen code, which the reset returns to the netlist's 100000, and gave 48.36%; the code is now set again after the reset. Why the held pairs of that sample scatter while the stress bench's open-loop scatter stays below 0.4 mV is not found.

Untrimmed duty uses most of the trim range
   Cause: with mismatch the search ends at codes 17 to 63 at ff_cold and 13 to 51 at ss_hot, and ff_cold sample 1 needs code 63. The buffer alone at ff_cold gives 48.35 to 50.14% at code 100000 over six seeds, with vx's slope at the crossing from 1.32 to 1.99 mV/ps (development runs). Fix: not made.

Detector gain over temperature
   Cause: the slope stage took its current from ib_ref, which follows the beta multiplier (16.2, 19.9 and 23.6 µA at -40, 27 and 105 °C at tt), so at tt the detector gain was 3.30, 4.59 and 5.56 V/rad at -40, 27 and 105 °C, -28% and +21% against the ±15% budgeted. Fix: the slope current is the sum of 0.47 of ib_ref, taken by two copies of the reference diode in series, and the gate-source voltage of a short lvt device held across about 37 kΩ of res_high_po by a follower, which falls with temperature. A single narrow mirror device was rejected because its ratio moved from 0.35 at ss_hot to 0.55 at ff_cold. A PMOS copy of the sum feeds a diode of its own for the NMOS half of the slope stage, because ib_ref still sets the duty trim. The gain is now 3.98, 4.56 and 4.50 V/rad at -40, 27 and 105 °C at tt (-12.7% and -1.3%), 3.93 at ss_hot and 4.98 at ff_cold (the model bench's detector measurement with the temperature changed in the corner's header, schematic, development runs of 2026-12-21). The resistor's corner is no longer offset by temperature, so ss_hot and ff_cold moved from -5.0% and +2.6% of the 27 °C figure to -13.8% and +9.2%. The gain at -40 °C also depends on the balance of the two slopes: 2% more current on the NMOS side gave -15.7%. vx's slopes at 27 °C stay within 2.3% (bias bench), and the refbuf's supply current rose from 125 to 146 µA.

Ring
----

Long PMOS too weak
   Cause: pfet_01v8 at l 0.3 to 0.5 µm has a threshold near 1 V, giving 0.5 µA/µm at 0.9 V of gate drive. Fix: the ring's PMOS devices, PMOS tails and PMOS diodes are pfet_01v8_lvt.

Ring latched with equal stage outputs
   Cause: with 2/0.8 µm keepers the state of equal outputs (stage 1 both high, stage 2 both low, and so on) held at DC and gave no clock. Fix: per-stage shared tails and keepers from the rails that carry more than half a stage's tail current, and en low forces opposite levels on every stage. This costs about 25% of speed. Keepers of 1.8/3.8 µm did not start at ss_hot in band 31; 2.0/4.2 µm start there in about 11 ns.

Slow restart after en
   Cause: pulling the bias lines to the rails while en was low left 60 µA to slew the large tail gates, about 10 ns. Fix: the bias keeps running while en is low, and the tails are switched at their sources.

Series MIM units left floating nodes
   Cause: two units in series have an inner node with no DC path, which gave a singular matrix and failed gmin and source stepping. Fix: the smallest bank bit is two units in series with the switch shorting the lower one, which keeps a DC path and adds about 4.6 fF of fixed capacitance to each node.

Ring, second design
   The first ring reached only 763 MHz at ss_hot and overlapped by 4.7% there. It was rebuilt with stronger stages (lvt PMOS 12/0.35 and NMOS 6/0.3 µm), 1.8 × 1.8 µm bank units, keepers that break the equal-output state on stages 1 and 3 only, and tails that stay on. The tuning bench now gives 854.9 MHz at ss_hot with 8.9% overlap.

Frequency drifted after release
   Cause: the tail source switches threw about 0.17 V onto the PMOS bias line at release, and its 1 pF took about 20 ns to recover, so the first cycles ran 5 to 7% slow and spoiled the tuning figures. Fix: the tails stay on, and only stage 1 works against its force devices while en is low.

Keeper margin against speed
   Cause: with 3.4/1.6 µm keepers the ring held a1 = b1 = 1.48 V and a2 = b2 = 0.28 V for ever, and bigger main devices needed bigger keepers. Fix: 5/3.6 µm keepers on stages 1 and 3, about 6% of speed, where keepers on every stage cost about 12%.

pfet_01v8_lvt below 0.35 µm
   Cause: the kit has no model bin for it, and the netlist fails to load. Fix: l 0.35 µm.

Operating point at ff_cold
   Cause: gmin and source stepping stalled, most likely on the divider's dynamic latches, which have no DC path, and ngspice's fallback search ran for over 10 minutes. Fix: ``option rshunt=1e9`` in the tuning and ring start-up benches.

Skew from the tap inverters
   Cause: p0 and p90 came from a1 and a3 through 2/1 µm inverters whose input edges are slow (about 8 mV/ps at 800 MHz, tt), so their mismatch turned into time. At ss_hot, 600 MHz, one of ten samples gave -15.09 ps, about -12 ps of it from the taps. Fix: the a1, b1, a3 and b3 taps are 4/2 µm, which keeps stages 1 and 3 loaded alike. The ring is about 2% slower at a given band and vctrl. Ten samples give -7.62 to +3.31 ps at ss_hot and -6.43 to +2.22 ps at tt (phases bench, 2026-12-20).

Ring noise from the fixed tail current
   Cause: the bias block's ib_ring noise reached pbias unfiltered, 0.41 µV/√Hz referred to vctrl at 1 MHz, where the loop does not remove it, so the ring sat at -82.4 dBc/Hz at 1 MHz and the model's jitter estimate was 15.1 ps at tt. Fix: 0.5 MΩ and 5 pF between the diode and the fixed-current mirror, shorted while en is low, a longer mirror, and doubled pbias and nbias branches, whose own flicker noise is common to every stage. The model bench at tt then estimates -99.1 dBc/Hz at 1 MHz and 2.75 ps. The filter's time constant is 2.74, 3.53 and 2.08 µs at tt, ss_hot and ff_cold, so an itrim step reaches the ring as a ramp. About 150 µA more flows in the bias branches.

Output phases at ff_cold, 600 MHz
   Cause: over ten mismatch samples the free-running ring in band 31 spreads from 546 to 638 MHz at one vctrl, and one sample flattens out at 612.7 MHz, so the phases bench could not tune it to 600 MHz. At -40 °C the lvt vctrl converter is off below about 0.5 V (its source resistor carries 0.3 mV at 0.41 V), so band 31's low end is set by the fixed tail current alone, which mismatch had raised to 61.1 µA against 51.7 µA. That sample ran at 622.1 MHz at vlo. Fix: the bias's itrim lowers the fixed current, and the phases bench steps itrim one code at a time when the ring would need vctrl outside the window, as the logic's search does. The sample then settles at itrim 14.

Detector, Gm stage, comparator and filter
-----------------------------------------

Divider gave /9 in place of /7
   Cause: the first cell's modin was tied to the forced-high range-extension net. Fix: it takes the second cell's modout.

div high for five cycles at /8 from 1.4 GHz
   Cause: the third cell's modout arrives about 0.8 ring periods after ck falls, on the closing edge of the retiming latch. Fix: it is re-latched on the first cell's output before the ck latches.

Divider bench stopped at ff_cold
   Cause: after the detector's late dummies, trapezoidal integration stopped the divider bench at ff_cold, /6, at a ring clock's edge at 15.8 ns with a time step of 2.5e-24 s, while the starved delay node crept towards the rail (CI rehearsal and CI of 2026-12-21), so phase_spacing and divider_count had no figure there. With the time step halved or with gear integration it runs (gear in 81 s, trap at half the step in 126 s, for /6 alone). Of the ten nodes probed up to that instant (the clocks, the delay nodes, the holds, vx and div), the starved delay node crept from 1.849 to 1.855 V over the last 50 ps and hld2 by 3 mV, while the clocks, vx and div stood still. Fix: the divider bench integrates by gear. It gives the same spacing as trap did before at every corner (3.14, 8.10 and 0.77 ps at tt, ss_hot and ff_cold, development runs of 2026-12-21).

Booster kicks on vx
   Cause: at /6 and /8, turning one sampler on drew charge from vx at the other sampler's hold instant. Fix: each turn-on is delayed from the retimer through a short chain of long-channel inverters. The first chain, at l 2 µm, was so slow at ss_hot that S2 never tracked at /7, so the chain uses l 0.8 µm.

Hold spacing off by 0.6 to 0.8 ns
   Cause: flop A's fixed clock mux selected ckb, because its tied select inverter had the wrong input. Fix: corrected.

Seven picoseconds between the retiming flops
   Cause: flop B's clock-select gates were driven from the odd net and flop A's from the rails, so the clock coupled into them differently. Fix: both are driven by identical inverters.

v4 stuck near 1.07 V
   Cause: an NMOS transfer gate passes little above 1.05 V, which cut the detector gain to 0.33 mV/ps. Fix: transmission gates for the transfer.

Sampler tracking lag
   Cause: a 2 µm switch with a 32 fF boot capacitor lagged vx by about 170 ps. Fix: 8 µm and 98 fF, about 20 ps.

Bottom-plate sampling dropped
   Cause: the floating plate went 0.37 V below ground on the falling slope, and the asymmetry between the slopes grew. Fix: top-plate sampling with boosted switches and half-size dummies.

Comparator hysteresis
   Cause: the set-reset latch loaded the two decision nodes unequally, depending on its state, which gave about 6 mV of offset. Fix: inverters between the decision nodes and the latch.

Comparator slow at 0.5 V inputs
   Cause: input devices of w 4, l 1 µm took 3.7 ns at tt and made no decision at ff_cold. Fix: w 8, l 0.5 µm.

Gm output conductance
   Cause: uncascoded mirrors moved iout by 100 nA/V, about ±50 mV input-referred over 0.4 to 1.4 V of vctrl. Fix: cascoded mirrors on both sides (cascoding only the output lost 18% of gain).

Gm rose 8% at 0.5 V common mode
   Cause: the tails left saturation and shunted the degeneration. Fix: a wider input pair and tails in weak inversion.

Gm offset
   Cause: small tails and mirror units gave 88 nA (σ) of output offset in a 20-sample mismatch run at tt. Tails of w 20, l 4 µm and 4/4 µm mirror units halved it to 42 nA. The 5-bit trim's 148 small lvt units a mirror side raised it again to 62.5 mV σ input-referred, because mirror mismatch reaches the input as the side's current over its transconductance, and the gm_offset bench reached 152 mV in one of ten samples against ±100 mV (CI run of 2026-12-20). Fix: the degeneration is halved (res_high_po of 380 µm, 0.35 V at 1 µA), with the diode at 60 units at the top code and 4 µm² side-2 NMOS devices. gm_offset gives -95.0 to 48.7 mV (σ 39.4 mV over 40 values, tt, schematic, 2026-12-20). The full degeneration with the same trim gives -170.7 to 81.0 mV.

Grouped units drew one unit's mismatch
   Cause: the kit draws one mismatch per instance, scaled by the instance's area including ``mult``, and the cells give multiples with ``m`` alone, so a group of 36 units got the spread of one unit (136 mV against 41.6 mV σ in the old Gm stage). Fix: ``mult=m`` in gm_stage. The other cells still give multiples with ``m`` alone, so their mismatch rows are pessimistic.

Gain trim short of the lock points
   Cause: a 5.27:1 trim (0.28 to 1.48 µA/V at tt) and a target product of 23 put the model's bandwidth at 2.96 to 3.85 MHz (CI run of 2026-12-20). The product that centres it, 30, needs 0.43 to 1.60 µA/V at the band search's lock points (K_VCO/N of 18.7 to 70.4 MHz/V over corners and ratios, from the tuning table) and up to 2.3 µA/V where a relock lands near 1.2 V at tt. A linear fine trim cannot pass about 5.3:1 with every step under 7%. Fix: two bits add 2 and 4 units to an output leg of 28, and three bits scale the diode by 1.297 a code through a tree of switched groups (60 to 369 units). The ratio is set above the 1.267 of even steps because drain-induced shift compresses the mirror ratio by about 0.89 in log. The gm bench gives 5.89 to 6.07:1 in steps of 4.56 to 6.74% at every corner, 0.40 to 2.42 µA/V at tt, and the model bench 3.97 to 5.41 MHz with 61° or more of phase margin (schematic runs of 2026-12-20).

Gm saturates in pull-in
   Cause: the halved degeneration makes the stage linear to only about ±0.35 V of v3 - v4, so from a 660 ps start the phase error ramps at a steady 35 to 40 ps a cycle, the loop overshoots by about 100 ps and then settles along the zero's slow tail. With the linear model the agreement was 35.1% at tt and 39.2% at ff_cold against 13.7% and 15.4% with the former stage, and the wander at tt rose from 2.1 to 9.0 ps (loop bench runs of 2026-12-20). Fix: the model's time response carries the stage's large-signal transfer, measured at the corner (11.8% at tt and 15.4% at ff_cold). The loop's slower settling stays, and row lock_corners misses at ff_cold.

Degeneration trim lifted Gm at the crossover
   Cause: switching part of the res_high_po degeneration put its body capacitance inside the degeneration, which raised Gm by 8 to 30% at 2.7 MHz in AC runs. Fix: a fixed resistor, with the whole trim in the mirrors, and 50 fF across it for the pole of the 403 diode-node units, which leaves 4.5°, 6.4° and 4.7° of lag at 2.7 MHz at tt, ss_hot and ff_cold, with Gm 5.5%, 10% and 2.6% over its DC value there.

Booster over-voltage
   Cause: the boosted top plate and sampler gate reach vx + vdd, and with thin-oxide devices the bottom plate and control node fell 0.5 V below vss as the boost started, 2.3 V between terminals. Fix: every booster device except the sampler itself is thick oxide (L 0.5 µm), with a 200 fF boost capacitor so that the boost still clears the thick bottom-plate switch's threshold at ss_hot.

Delay-inverter overshoot
   Cause: the long-channel delay inverters coupled the flop's fast edge onto their light outputs, 0.55 V past the rail. Fix: short switches at the output, starved by long devices on the rail side.

Dynamic-node kicks
   Cause: the flops' dynamic nodes, the clock selects and the stack nodes took the channel charge of clocked switches, 0.1 to 0.25 V past a rail at ff_cold. Fix, first attempt: 5 to 25 fF on each. 15 fF on the flops' first stages moved a hold by 40 to 600 ps at ss_hot, and 27 fF on phi1 closed the nonoverlap gap there, so those nodes carried 5 to 10 fF, which left flop b's first stage at 2.000 V at ff_cold (stress bench, CI run of 2026-12-20), over the 1.95 V allowed.

Retimer nodes pumped past the rail
   Cause: the single-clock dynamic retiming flops left stack and output nodes floating between clock edges, and a switch's channel charge lifted them 60 to 110 mV past a rail at ff_cold. Fix: master-slave flops of transmission gates and inverters, clocked by complementary outputs of two equal muxes, with half-size dummy switches and 8 fF on the four held nodes. The held nodes have no keepers, because a static latch powered up in either state and the divider bench's first hold at /7, ss_hot, then came a reference cycle late. Flop a samples divb and flop b div, so that the tight /7 case has one gate before the master's output. The divider bench gives 3.10, 8.05 and 0.73 ps of hold spacing at tt, ss_hot and ff_cold (schematic, signoff sim runs of 2026-12-20).

Logic nodes past the rail at ff_cold
   Cause: with the flops mended, the stress bench still found 1.95 to 1.98 V. hld1's fast rise coupled through the NOR's output device onto phi1 (75 mV past vdd), the divider's div edge overshot by 59 mV, and at /6 and /8, where qa falls as qb rises, late1 dipped below vss while trk1 rose past vdd. Fix: hld1 and hld2 drive the rail-side devices of their NOR stacks, with a clamp from the stack node to the output, 6 fF on div, 16 fF on n4 and n6, 8 fF on trk1 and trk2, and thick oxide on the late pull-downs. Larger loads on late1 and trk1 delayed phi1's rise, and the nonoverlap bench then found no phi2b at 1.15 GHz, /7, ss_hot. The stress bench gives 1.855, 1.764 and 1.944 V at tt, ss_hot and ff_cold (schematic, signoff sim runs of 2026-12-20). The margin at ff_cold is 6 mV, at the spare NOR's pull-down, so the extracted detector must be run through the stress bench again.

Held samples do not repeat in the loop
   Cause: open-loop runs of the first detector at tt, /8, at a fixed phase settle smoothly (-120.2 to -127.0 mV over 12 cycles at the loop's tolerance, -126.4 to -133.2 mV at reltol 1e-4 with 200 points a ring cycle) with no cycle-to-cycle scatter, so kicks from the boosters, the comparator or the divider, which repeat under a periodic drive, cannot cause it. In the tt loop run v4 alternates by 20 to 25 mV, following the falling hold's error, which alternates by about 14 ps, equal to the ring's own edge scatter accumulated over four periods. With the holds placed at the null, the open-loop held difference of the present detector repeats within 0.25, 0.36 and 0.29 mV at tt, ss_hot and ff_cold (stress bench, schematic, 2026-12-20), and what remains is the bow of the slow drift. Fix: none in the circuit. At tt the loop at reltol 1e-4 settles smoothly (see the loop's notes), which supports a numerical cause.

Open-loop placement did not reach the null
   Cause: the stress bench read v3 and v4 at the end of short runs, while they still moved towards the new samples by about half the remaining step a cycle, so each correction came out near 40% of the step needed, and the placement ended 150 to 590 mV from the null with its scatter figure still holding settling. Holds on vx's mid-supply crossings also start about 370 ps from the null at tt /8. Fix: the bench reads c1 and c2 just before the transfers, which settle within a cycle, and steps to their null by secant. The measured run starts 90 ns ahead of its window, because the first transfers carry samples taken while the buffer starts. The held difference ends within 1 to 8 mV of the null.

Gm input capacitance
   Cause: see the loop notes. Fix: an lvt pair of w 40, l 0.15 µm, whose high W/L keeps it in weak inversion so the tails stay saturated at 0.5 V common mode, about 23 fF on each sample. Narrower or longer pairs let the tails fall into triode at 0.5 V, and Gm there rose up to 2.2 times at ff_cold.

Gm sign with both samples near ground
   Cause: with both inputs under the NMOS threshold the pair is off and nothing sets the sign of iout, which a large phase error causes. Fix: a small PMOS pair with a 0.5 µA tail folded into the same loads, steered off above about 0.45 V of common mode.

Gm mirror pole
   Cause: see the loop notes. Fix: mirror units of w 1, l 1 µm and cascodes of w 5, l 0.5 µm, which leave 2.3° of lag at 2.5 MHz (AC run of the Gm stage alone at tt).

Comparator kickback
   Cause: the input devices sat on the clocked tail and on nodes that swing from rail to rail. Fix: a static NMOS preamp with res_high_po loads in front of a small latch, so the latch reaches the pins only through overlap capacitance (0.37 to 0.49 fC of kick, comparator bench). PMOS diode loads were tried first and left the pair in triode at 0.9 to 1.3 V inputs.

Park switch too slow
   Cause: the switch had up to 12 kΩ at ss_hot near 0.9 V, so vpark took 1.9 µs to settle the filter. Fix: nfet w 8 and pfet w 24 µm, with 18 to 19 pA of leakage at 105 °C.

MIM multiplier ignored
   Cause: the kit's cap_mim_m3_1 model does not scale its capacitance by ``mult``. Fix: Cz is four separate 4 pF instances.

Model and logic
---------------

Impulse sensitivity read the ring's start-up drift
   Cause: the period crept by 0.3 ps a cycle over 150 ns while the bias settled, and a straight-line fit of the edges charged that to the kicks (cycle mean -0.62 rad/pC against -0.12 rad/pC from a DC injection). Fix: the fit carries a smooth drift up to the fifth power of the cycle count.

Held difference settles over several cycles
   Cause: C1 shares its charge with C3 and the Gm input, so a transfer moves only 0.51 to 0.59 of a new sample, about 7 ns of loop delay beyond half a reference period. Fix: the model carries the share.

Filter fit above 1 GHz
   Cause: the kit's MIM and resistor models add series loss there. Fix: the fit of the filter's AC run is held to 1 kHz to 300 MHz.

Gain code from the window chord
   Cause: D128 measures the chord of the band's tuning curve across the whole window, while the loop gain follows the slope where it locks, and the curve bows (1.3 times the chord at vlo to 0.5 times at vhi). A code from D128 alone missed the target product by up to 58%, and the logic bench's case at ss_hot /8 read code 31 and set cal_error. Fix: the logic scales D128 by the slope of its nominal tuning curve at the final park code (see the logic's description). The curve holds the tt shape only, and where the loop locks high in the window the slope falls below what gtrim 31 can make up, so three cases still end in cal_error (gain). Second fix: the search runs at ptrim 10, so the band it ends on holds the target in the lower part of its window, where the slope is 1.29 to 1.42 times the chord at every corner, and a relock whose target lies more than 5/8 of the way up the span takes the faster neighbour once. With the wider Gm law every calibration case then locks (logic bench, 2026-12-20).

Gain code two steps high at ff_cold
   Cause: in the lower part of the window the tt curve's slope over its chord lies 1% above ss_hot's and 7% below ff_cold's, and the rule with a chord of 31 codes put gtrim two codes high at ff_cold (case ``ff_cold_div8_kvco445`` read gtrim 10, where 445 MHz/V asks for 7). Fix: the chord is taken as 32 codes, which centres the three corners within about ±4%. The case's expectation of 1 to 9 was right, and the case now reads 6.

Refine count in the slow beat
   Cause: the first park code aimed at the target itself, where the count beats too slowly against the reference to be resolved (a ring 0.22% fast read 1.1% fast). At ss_hot /6 the final code then landed 1% low, acquisition failed and the full relock put lock at 28.5 µs. Fix: the first code aims 3% under the target, and the final code comes from the nominal curve scaled through the low window end and that count. The case now locks at 15.4 µs.

Band search steps itrim
   Cause: at ff_cold a mismatch sample's band 31 runs at 622 MHz at vlo at itrim 16, so 600 MHz lay outside every band and the search ended in cal_error (band). Stepping one code at a time, with 255 cycles before each recount, locked a die 3% above the target at itrim 14 but after 21.89 µs, because each code cost 3.86 µs and the count taken during the ramp asked for a second code (logic bench, model, 2026-12-20). Fix: the search steps down by one code for every 2% of the low end's excess at once, waits 255 cycles, counts the high end during the ramp and then the low end again. The same die locks at itrim 14 after 18.03 µs, and a die 8% past itrim 1 sets cal_error (band) after 9.25 µs instead of 61.9 µs (logic bench, model, 2026-12-21). The rest of the ramp still reaches the park code. In a development sweep of ff_cold dies, a die 4.5% above the target parks 1.56% low and one 6.5% above misses acquisition and relocks at 29.1 µs.

itrim tracking too slow above vhi
   Cause: every itrim step in lock was held for four more windows, one code every 6.4 µs, against drifts of 0.2%/µs in the bench, so ``drift_after_lock`` ended with vctrl above vhi (logic bench, 2026-12-20). Fix: the hold follows only a step down for wlo. Steps up for whi may come every window. A linear estimate with the model's loop gives 42 to 44 ps of phase error for a 0.22% step every window over the three filter time constants, and 126 to 131 ps at a third of the loop gain, against 268 ps for one 3.4% step at vlo.

Park code off the straight line
   Cause: a straight line through the two window ends missed the park voltage by up to 2.8%, because the curve's mid-window point sits 14% of the span above the chord at tt. Fix: the logic holds a 32-entry copy of the tt curve, counts once at the first park code and re-aims through that count (worst miss 0.82% in the model).

Window ends near the target
   Cause: a window end within about 1% of the target beats slowly against the reference and cannot be resolved from the counts. Fix: the first band must hold the target 1% inside both ends, or its neighbour is counted.

Icarus reads no array parameter
   Cause: Icarus 13 rejects ``localparam int unsigned GTRIM_EDGE [0:30]``. Fix: the logic bench gives Icarus the same values as an array set at time 0; Verilator and Yosys read the file as written.

Hold spacing on the ring's clocks
---------------------------------

The divider bench (``benches/divider.sp``) runs the divider, the detector and the nonoverlap generator on the ring's own ck and ckb. The ring is placed with its bias (ptrim and itrim 16), both clock drivers into 150 fF, and the loop filter on vctrl with the park switch open, fed from a source through 1 MΩ of res_high_po in place of the Gm stage. Band and vctrl for 600, 700 and 800 MHz are those that ``benches/tuning_table.csv`` gives at the corner (the tuning bench's quadratic through the band's curve), chosen by the corner's supply. vx is the former 2 V/ns slope through 50 Ω. Each ratio is one transient: the run stops at 25 ns, reads the ring's period and the phase of the first hold, sets vx's period to N ring periods with its rising crossing on gate1's fall, and resumes for two reference periods. The spacing is gate2's fall after gate1's, both read at mid-supply and averaged over two held pairs, less N/2 ring periods measured over the same span. The bench also prints ``ck_offset{N}_ps``, half a ring period less ckb's rise after ck's, which is the share of the ring's own clocks at /7, where flop b is clocked by ckb.

The figures below come from ``signoff sim signoff/schram.toml divider --corner tt,ss_hot,ff_cold`` on 2026-12-21 (schematic, ten fixed-seed mismatch samples a corner). A run takes 2.0 to 2.4 minutes at every corner on a shared machine.

Ideal clocks hid the ring
   Cause: the bench drove the divider and detector from complementary pulse sources through inverters, so ck and ckb were exact complements and flop b's ckb edge at /7 came exactly half a ring period after ck's. Fix: the bench above. Nominally the ring's ck and ckb add only 1.2 to 1.9 ps at /7 (ck_offset), because the differential ring repeats its state mirrored half a period later: ck's duty at ss_hot /7 is 49.4%, and ckb's rise lags ck's fall by 8.6 ps, which cancels it.

Ring bench stopped on its time step
   Cause: the first version ran two transients a ratio (a placement run and a measured run) at a 2 ps step limit, 8.5 minutes at tt, and stopped at /7 with "timestep too small" at 21.07 ns, naming ``xbias.enb``. The cause was not found. Fix: one run a ratio (stop, place vx, resume) at a 5 ps step limit, which ran through at every corner and sample. At tt /8 the 5 ps limit moved the spacing by 0.07 ps against 2 ps (3.81 and 3.73 ps, the former three-pair average), and 10 ps by 0.45 ps.

Spacing read against 5 ns
   Cause: the free ring runs off its target, by 4% at ff_cold /6 (576.6 MHz at the table's vctrl 0.5927 V in band 31) and from 518 to 634 MHz across the ff_cold samples, while 1% of the ring's rate is 50 ps of half a reference period. Fix: the spacing is taken against N/2 of the ring's own periods and vx runs at N of them, which is the locked loop's condition.

Spacing over 3 ps at tt and ss_hot
   Cause: in the detector. The edges of both holds were traced from their clock edge at ss_hot /8 (development run of the bench's deck, no mismatch):

   .. list-table::
      :header-rows: 1

      * - Stage
        - Hold 1 (ps)
        - Hold 2 (ps)
        - Difference (ps)
      * - ck to clkb, clka
        - 48.4
        - 47.8
        - -0.6
      * - clock to sb, sa (slave gate)
        - 192.9
        - 196.0
        - 3.1
      * - sb to snb, sa to sna
        - 193.1
        - 193.7
        - 0.6
      * - snb to qb, sna to qa
        - 218.1
        - 218.5
        - 0.4
      * - qb to trk1, qa to trk2
        - 131.7
        - 126.8
        - -4.9
      * - trk1 to hld1, trk2 to hld2
        - 61.4
        - 63.8
        - 2.4
      * - hld1 to gate1, hld2 to gate2
        - 63.9
        - 75.2
        - 11.3

   The largest term is the gates' fall. 80 ps before its hold, gate1 stands 1.19 V above vx at ss_hot /7 and 1.27 V at tt /6, against 1.47 V and 1.48 V for gate2, so gate1 starts lower and crosses mid-supply sooner. A scratch copy of the detector with the bottom-plate switches xmnd1 and xmnd2 at 8 µm left gate1 at 1.27 V at tt, so the switch's lag on vx's slope does not cause it. The NOR stages that make trk1 and trk2 differ by 3.7 to 4.9 ps the other way. The divider adds nothing to either hold, because both flops take div well before their clock edge. Fix: not made, since the detector is being resized in another change.

Spacing spread with mismatch
   Cause: the retiming flops' slave stages. The spread is the same at 6, 7 and 8 (σ 15.2, 24.3 and 10.0 ps at tt, ss_hot and ff_cold), so it lies in the detector. In tt sample 3 (-29.6 ps) the slave inverter of flop b took 148.2 ps from sb to snb against 117.5 ps for flop a's, and snb to qb 7.1 ps more. These are 0.42/0.15 µm NMOS and 0.84/0.15 µm PMOS devices, which the kit's geometry terms give about 55 mV of threshold σ for the NMOS, switching on the slow edge of a held node carrying 8 fF. In a scratch copy with the slave transmission gates twice and both inverters after them four times as wide, tt /6 went from -29.6 to 0.3 ps in sample 3 and from 18.3 to 11.5 ps in sample 9, and from 3.8 to 4.4 ps nominal. What remains in sample 9 is the slave gate's own edge (5.3 ps) and the clock muxes. Fix: not made (detector).

Ring's clocks at /7
   Cause: the ring's taps. ck_offset at /7 spreads with σ 5.3, 6.2 and 4.6 ps at tt, ss_hot and ff_cold, and the spacing at /7 less the mean of 6 and 8 with σ 3.3, 4.2 and 2.8 ps, less than ck_offset because the flops' transmission gates also take the complementary clock's fall. In ss_hot sample 5, ckb's rise against ck's gives -8.2 ps at the traced holds. The same sample gives -11.5 ps with the ck buffers three times as wide, because they load the taps more, and -2.6 ps with the a2 and b2 taps three times as wide, which also slows the ring by 1.6% (scratch copies of the ring). The 2/1 µm taps turn their threshold mismatch on stage 2's slow edges into ck's and ckb's duty. Fix: not made. The ck buffers stay as they were, and the taps are outside this change.

Hold spacing by corner, ratio and sample
   The spacing of every run of the ``signoff sim`` above (schematic, 2026-12-21). Row hold_spacing holds the worst of the three ratios of each sample within ±15 ps, and 13 of the 30 samples miss it. Row phase_spacing (nominal) is met at every corner.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Sample
        - /6 (ps)
        - /7 (ps)
        - /8 (ps)
        - ck_offset at /7 (ps)
      * - tt
        - nominal
        - 3.8
        - 3.8
        - 4.4
        - 1.8
      * - tt
        - 1
        - -17.9
        - -20.6
        - -17.6
        - -8.6
      * - tt
        - 2
        - 13.3
        - 13.9
        - 13.9
        - 6.6
      * - tt
        - 3
        - -29.6
        - -25.0
        - -29.0
        - 8.0
      * - tt
        - 4
        - -0.2
        - -4.3
        - 0.3
        - -1.1
      * - tt
        - 5
        - -20.7
        - -24.6
        - -20.1
        - -5.1
      * - tt
        - 6
        - -13.8
        - -14.6
        - -13.6
        - 3.6
      * - tt
        - 7
        - 2.7
        - -0.8
        - 3.3
        - -2.5
      * - tt
        - 8
        - -1.5
        - -1.7
        - -0.8
        - 0.0
      * - tt
        - 9
        - 18.3
        - 19.6
        - 18.4
        - 5.1
      * - tt
        - 10
        - -5.7
        - -1.0
        - -5.6
        - 3.7
      * - ss_hot
        - nominal
        - 8.7
        - 7.3
        - 10.2
        - 1.2
      * - ss_hot
        - 1
        - -24.1
        - -28.5
        - -23.8
        - -11.2
      * - ss_hot
        - 2
        - 25.7
        - 24.2
        - 27.2
        - 6.2
      * - ss_hot
        - 3
        - -49.7
        - -45.0
        - -47.0
        - 8.6
      * - ss_hot
        - 4
        - -0.6
        - -7.0
        - 1.0
        - -2.1
      * - ss_hot
        - 5
        - -29.6
        - -36.9
        - -28.9
        - -6.8
      * - ss_hot
        - 6
        - -20.3
        - -22.6
        - -18.5
        - 3.3
      * - ss_hot
        - 7
        - 3.1
        - -3.1
        - 5.2
        - -3.8
      * - ss_hot
        - 8
        - -1.8
        - -5.0
        - 0.2
        - -1.0
      * - ss_hot
        - 9
        - 29.0
        - 29.3
        - 30.1
        - 4.9
      * - ss_hot
        - 10
        - -7.0
        - -2.0
        - -5.2
        - 3.4
      * - ff_cold
        - nominal
        - 1.3
        - 1.5
        - 1.4
        - 1.9
      * - ff_cold
        - 1
        - -13.7
        - -16.3
        - -13.3
        - -6.9
      * - ff_cold
        - 2
        - 7.1
        - 8.6
        - 7.1
        - 6.5
      * - ff_cold
        - 3
        - -18.8
        - -15.1
        - -18.7
        - 7.2
      * - ff_cold
        - 4
        - -0.2
        - -3.5
        - 0.0
        - -1.3
      * - ff_cold
        - 5
        - -14.4
        - -17.5
        - -14.4
        - -3.9
      * - ff_cold
        - 6
        - -9.9
        - -9.9
        - -10.1
        - 3.4
      * - ff_cold
        - 7
        - 2.0
        - -0.7
        - 2.2
        - -1.7
      * - ff_cold
        - 8
        - -1.4
        - -1.8
        - -1.3
        - 0.2
      * - ff_cold
        - 9
        - 12.3
        - 13.6
        - 11.9
        - 4.8
      * - ff_cold
        - 10
        - -4.8
        - -0.9
        - -5.1
        - 3.2
Duty sensor and trim settling
-----------------------------

The duty sensor is the subcircuit ``duty_sensor`` in ``circuits/duty_sensor.spice``. A static NMOS preamp compares the mean of v3 and v4 with vmid on the held samples themselves (4 by 1 µm lvt devices, 13 µA of tail, 74 kΩ res_high_po loads) and drives the comparator cell, which is clocked on phi2 as before. No clock reaches the preamp's gates, and the latch's kick lands on the preamp's outputs, which recover within a few nanoseconds, so the sensor holds no state from one reference cycle to the next. The window comparators keep their rc on vctrl.

Sensor rc slower than the logic's wait
   Cause: the logic waits 0.5 µs after each dtrim step, and the sensor's rc (2 MΩ and 200 fF on each held sample) took 0.56 µs a time constant at ss_hot. It also loaded v3 and v4 (53 fF each) through 2 MΩ, so a faster rc had to be either a smaller resistor, which pulls the held samples towards the rc's capacitor every cycle, or a smaller capacitor, on which the comparator's 0.4 fC of kick is several millivolts. Fix: the rc is replaced by the static preamp above, whose gates load each held sample with a fixed capacitance and no kick.

Buffer's input bias slower than the sensor
   Cause: a dtrim step moves vrep, and nin follows it through the input coupling (xc_in, about 1 pF, and xr_bias). With xr_bias at 150 µm the held mean settled with a time constant of about 0.17 µs at tt and 0.22 µs at ss_hot, so 0.5 µs after the first step (100000 to 010000) it was still about 4.5 mV short at tt and about 10 mV (1.8 codes) short at ss_hot, even with the new sensor (development runs of the refbuf bench's blocks with one transient through the step, no mismatch, schematic, 2026-12-21). Fix: xr_bias is 50 µm, which gives about 80 ns at ss_hot and leaves 0.21 mV at 0.5 µs in the same run. The coupling's corner is still 2 MHz, a fiftieth of the reference, and the bias resistor sets no DC level, so the trim's codes do not move.

First decision counted earlier than the wait
   Cause: the logic counted its 50 cycles from the code's change in duty_code, and dtrim follows one cycle later while dcmp passes two flops, so the first decision counted was taken 47 to 48 cycles after dtrim changed. Fix: the wait is 53 cycles, and the plant's comparator now sees the duty as it was 0.5 µs earlier, so that a shorter wait makes the logic bench miss.

Relock trimmed without a wait
   Cause: the trim went from the exact window straight to its first decisions at code 100000. After reset dtrim already holds that code, but after a relock it holds the last trim's result, so with the plant's 0.5 µs settling the cases relock_keeps_searched_itrim, kick_during_duty_trim and relock_after_drift ended a code from the nearest (logic bench, 2026-12-21). Fix: the trim waits its full settling first whenever dtrim differs from 100000. The logic bench's lock times moved from 17.27 to 17.46 µs at tt /8 and from 18.03 to 18.22 µs in ff_cold_div6_band_31_above_target.

Loop gain rose with the new sensor
   Cause: the old sensor's rc pulled each held sample towards its own 0.4 µs average every cycle, and the model bench's detector run, whose phase plateaus are shorter than that, read this as less gain. Without it the detector gain is 4.65, 4.02 and 5.16 V/rad at tt, ss_hot and ff_cold, against 4.75 V/rad at ff_cold on the tree before the change, so every bandwidth rose by about 9% and ff_cold /6 reached 6.015 MHz against the 6 MHz limit (model bench at each corner, 2026-12-21, the ff_cold run repeated on the earlier tree). Fix: the filter's R is 17.5 µm long instead of 19.1 (15.8 kΩ at ff_cold), which puts the ff_cold bandwidths at 4.02 to 5.48 MHz with 61.2° of phase margin, as before the change.

Bench duty_step starts the refbuf bench's blocks at dtrim 100000 with the holds placed at the null, steps dtrim at 0.3 µs to the code that the first decision asks for, and runs to 1.1 µs. It counts the decisions among the 16 after the 0.5 µs wait that differ from the settled decision of the last 8 cycles, and takes the held mean at the sensor's input (the mean of v3 and v4 100 ps before each phi2 edge, less vmid) over those 16 decisions less its settled value.

.. list-table:: Bench duty_step (``signoff sim signoff/schram.toml duty_step --corner C``, 2026-12-21, schematic, no mismatch)
   :header-rows: 1

   * - Corner
     - Step
     - Held mean step (mV)
     - Residual (mV)
     - Wrong decisions
     - Run time (min)
   * - tt
     - 100000 to 110000
     - 102.4
     - -0.06
     - 0
     - 4.2
   * - ss_hot
     - 100000 to 110000
     - 112.9
     - -0.33
     - 0
     - 4.4
   * - ff_cold
     - 100000 to 110000
     - 107.9
     - -0.02
     - 0
     - 4.9

The refbuf bench still runs each search step from its code's operating point. A search run as the logic runs it, with its waits, needs about 4.6 µs of transient, and these blocks simulate at about 4 minutes a microsecond at tt, so a sample would take about 20 minutes against 5 to 9 today. The step bench covers the settling that the restart hides.

The rows around the sensor were run again on the new circuits (``signoff sim signoff/schram.toml BENCH --corner C``, 2026-12-21, schematic; lock times are the RTL closed around the model). With the shorter filter resistor the model bench gave lock_time 17.71, 17.20 and 17.85 µs at tt, ss_hot and ff_cold, bandwidths of 3.64 to 3.96, 3.29 to 3.59 and 4.02 to 5.48 MHz, and phase margins of 64.7°, 66.3° and 61.2°. The logic bench still misses only its three checks in relock_after_drift, and its lock times run from 15.53 to 18.22 µs. The comparator cell is unchanged, and its rows gave 0.42, 0.37 and 0.49 fC of kick, no wrong decisions and 0.42, 0.57 and 0.32 ns at tt, ss_hot and ff_cold. The loop bench at tt, with the shorter filter resistor, gave 6.01 ps of wander, a start error of 714.8 ps, 9.9% of model agreement and 7.06 mW (20.8 minutes on two cores shared with the stress bench). The stress bench gave 1.8533 V and 0.171 mV of held scatter at tt, 1.76 V and 0.912 mV at ss_hot and 1.9468 V and 0.265 mV at ff_cold (7.0, 11.7 and 17.4 minutes, the last two sharing the cores).

The refbuf bench prints the hold-instant spacing of its final run (spacing_ps: the time between the falling edges of gate1 and gate2 at mid-supply, less half a reference period, averaged over five cycles from 200 ns, as the divider bench measures it). The trim drives vx's high time to half a period plus that spacing, so its duty should follow the spacing at 1% for each 100 ps. The ten ss_hot samples with the new sensor (``signoff sim signoff/schram.toml refbuf --corner ss_hot --samples 10 -j 2``, 2026-12-21, schematic with mismatch) give the figures below, 34 minutes of wall time on two cores, or 6.7 minutes a sample.

.. list-table:: Refbuf bench at ss_hot, ten mismatch samples
   :header-rows: 1

   * - Sample
     - dtrim
     - Spacing (ps)
     - vx duty (%)
   * - 1
     - 42
     - -7.5
     - 50.23
   * - 2
     - 52
     - 18.4
     - 50.51
   * - 3
     - 30
     - 8.1
     - 50.33
   * - 4
     - 54
     - -73.6
     - 49.53
   * - 5
     - 48
     - 1.6
     - 50.36
   * - 6
     - 30
     - 1.1
     - 50.33
   * - 7
     - 47
     - -20.1
     - 49.99
   * - 8
     - 44
     - -15.6
     - 50.06
   * - 9
     - 38
     - -8.9
     - 50.21
   * - 10
     - 40
     - -28.3
     - 50.08

A straight line through the ten samples gives 50.29% at zero spacing and 1.06% for each 100 ps, with 0.05% rms about it. The spacing therefore explains why sample 2 lies above the others (18.4 ps, 0.19%), and it moves sample 4 by -0.78%. It does not explain the common 0.29% on which all ten sit.

Duty above the spacing at ss_hot
   Cause: not found. With the held mean at the sensor's threshold, every ss_hot sample's high time is about 29 ps longer than half a period plus its spacing, so the rising hold sits later after vx's crossing than the falling hold does. Both samplers' pedestals, or their mismatch, would do this through the mean of the held samples, and so would a difference between vx's rising and falling slopes. Fix: not made. Each hold's offset from vx's crossing, printed beside the spacing, would split the duty into spacing and offsets. The tt and ff_cold samples were not run again on the new sensor.

Changes kept in the history
---------------------------

Four changes were built and run from 2026-12-21 to 2026-12-23 and are kept in the history only, because each broke a row that the present tree meets. Their own notes travel with them. The ring's bank was held again in a later change (Bank plate holds, below), which is in the tree.

Rebuilt detector (branch heads 1100cb6 and f54c83e)
   The detector was rebuilt with bottom-plate sampling as the plan now describes it: NMOS bottom-plate switches driven from static flops through one NOR each, the same path for both samplers, a second flop a ring period later for each track start, lvt NMOS top and transfer switches with dummies on both plates, and a replica pair on its own mid-supply divider against which the duty sensor compares the held mean. Its design notes (section Rebuilt detector at that commit) record eleven failures met on the way. In the CI rehearsal of commit 13bc534 (schematic, stopped after about an hour, before its stress, duty_step and bank benches had finished) every hold_spacing sample lay within 5.7 ps (tt -4.3 to +4.3, ss_hot -5.2 to +5.7, ff_cold -3.6 to +3.8 ps), nominal spacing within 1.2 ps at every corner and ratio, nonoverlap_gap measured from the top gates 716, 926 and 564 ps, and the loop wandered 3.71, 2.84 and 5.23 ps. It was set aside for three reasons. First, the CI rehearsal of commit ae90f1f (2026-12-22 and 23, schematic) gave 1.963 V of detector_stress at ff_cold on the stress bench's new run with the ring 1% fast, and 1.953 V on the locked run at /8, against 1.95 V, which this tree's detector meets. Second, ref_duty failed in 5 of 30 samples, with 9 samples at the trim's top code, because vx's own duty under the detector sits about 2.5% low (probably the track start's charge on vx's current-limited flats, not verified). Third, doubling its wire estimates moved the spacing by up to 2.69 ps at ss_hot (divider bench, ``signoff sim`` of commit 13bc534 and of a copy with the estimates doubled, nominal, schematic). Its ring taps on stages 2 and 4, widened to 4/2 µm, had left the logic around the model unable to lock at ss_hot /7 in the rehearsal of commit 13bc534, and were reverted in commit ae90f1f. A second attempt followed on 2026-12-23 (branch head f54c83e). It is the detector of 1100cb6 with early_out's inverter at 1/0.5 µm, divb's driver at 5/2.5 µm with an lvt NMOS, flop a fed from a local two-stage copy of div, data gates of 4 µm, and the top-switch driver at 16/8 µm behind a 2.5/1.25 µm gn stage. Its reference buffer adds half-size dummies on the slope stage's switch nodes and sinks two trim units instead of 32. Its design notes (section Rebuilt detector at that commit) record six more failures, each with cause and fix. Its CI run (commit acd9328, 2026-12-23; schematic, and model where marked) gave:

   - ref_duty in all 30 samples: tt 49.78 to 50.16%, ss_hot 49.67 to 50.37%, ff_cold 49.93 to 50.09%, with every trim code between 13 and 43.
   - hold_spacing in all 30 samples: tt -6.57 to +5.83 ps, ss_hot -9.30 to +7.50 ps, ff_cold -5.33 to +5.42 ps. Nominal spacing within 1.2 ps at every corner and ratio.
   - nonoverlap_gap 717, 927 and 564 ps.
   - detector_stress 1.856, 1.776 and 1.9464 V, the last over the locked runs and the 1%-off sweep alike. held_scatter 0.93, 1.06 and 1.27 mV.
   - Model: phase margin 65.4, 66.6 and 62.0°, lock time 17.80, 17.20 and 17.85 µs, jitter 2.81 ps at tt (an estimate).
   - Outside that run: doubling every wire estimate in the detector moved the spacing by 1.21 ps at most (divider bench, ``signoff sim``, nominal, schematic, on the detector of commit 5f300e0, whose hold path is the same).
   - ``make refbuf-div8`` at tt on the same commit ended at code 32, 49.939%.

   It was set aside for two misses, both of rows that this tree meets. First, the loop bench's wander at tt was 10.49 ps against 10 (7.17 and 9.05 ps at ss_hot and ff_cold), so lock_typical and lock_corners failed at tt. On commit 5f300e0, whose circuits differ only in gn's stage (2/1 µm), the same bench read 4.24, 8.88 and 8.97 ps in a rehearsal stopped before its last benches. Neither figure comes from a converged run, so they do not show whether the loop or the integrator's meander moved (design review L18; ``loop_run_settled``). Second, bandwidth at ss_hot /6 was 2.98 MHz against the 3 MHz floor (model), probably because the detector's gain moved; the gain was not compared with the previous detector's, and the filter was not re-centred. The stop's time did not allow a rerun of either.

Held bank plates (commit e7b3af7)
   Cause: each off plate of the ring's bank was held at mid-supply from a ladder inside the ring through res_xhigh_po (0.18 to 1.43 MΩ). The plates stayed within -0.053 to 1.733 V at ss_hot and the drift after a band step fell from -76 to -15 ppm, but band 0 at ss_hot now reached 800 MHz only near vctrl 1.06 V, where the ring gains about 100 MHz/V, and the loop bench's vctrl preset stopped on two pre-runs whose frequencies scattered by 0.1%. The kit's res_xhigh_po model also made every ring deck 2.7 times slower to simulate, which the loop and CI cannot carry. Fix: not made yet. A hold whose model adds no nodes, and a band-0 margin at ss_hot, are needed (``band_plate_bias``).

Detector with its drawn wiring (commit e44dcd6)
   Cause: each net's capacitance from an extraction of the first drawing went into the detector's schematic, and the starved delays became plain inverters. The hold spacing, nonoverlap gap, stress and held scatter held at every corner, but the refbuf bench's search ran the duty trim to its top code (vx 47.49% at tt, held samples 0.59 V against vmid 0.90 V at code 32) and gave no value at ss_hot, and the loop's wander reached 10.63 ps at tt and 11.81 ps at ff_cold. The cause of the held samples' offset was not found. Fix: not made yet (``detector_layout``).

Detector with its booster settled on vx's high level (commit 58f4912)
   Cause: the held samples' 0.3 V offset of commit e44dcd6 came from sampler 2, which starts to track while vx is high and whose gate took its charge from the top plate through a weak thick switch, so c2 reached only 1.18 V before vx fell (trace of the refbuf deck at tt, /7, code 32). A kick-start device on each gate, a thick p device beside each bottom-plate switch, 18 µm boost capacitors, ctl pulled to vss and the divider's div driver at 4/2 µm brought c2 to 1.73 V against vx's 1.74 V at tt. With the first drawing's wiring as estimates the divider bench then gave hold_spacing within 15 ps in 28 of 30 samples (ss_hot sample 10 at +17.2 ps and ff_cold sample 7 at -15.3 ps, both at /7) and phase_spacing of 0.9, -1.7 and 2.2 ps at tt, but the loop bench at ss_hot gave 15.36 ps of wander (row lock_corners, limit 10 ps) and the refbuf bench's search at ss_hot ran the trim to its top code, because at 1.71 V and 105 °C the booster still does not settle within sampler 2's 2.3 ns track window (``signoff sim``, 2026-12-22, schematic). Drawn by ``layout/detector.py`` and extracted, the same detector gave a hold spacing of 9.96, 31.00 and 6.52 ps at tt, ss_hot and ff_cold on the detector configuration's hold bench, and 2.03 V on the stress bench at tt (scratch configurations, 2026-12-22, extracted). Fix: not made yet. Sampler 2's track window must open earlier, or its boost must build within about 1 ns at ss_hot (``detector_layout``).

Three microseconds of closed loop at tt
---------------------------------------

``make long-loop`` runs the loop bench's closed loop again from the same start at reltol 1e-4 with at most 25 ps a time step (50 points of an 800 MHz cycle) for 3 µs. It was run once on 2026-12-21 on the circuits of commit 00de5d7 (schematic), from the loop bench run at tt of the same circuits, and took 81 minutes of one core with 294,364 time points. Peak-to-peak phase error over each block of 20 reference cycles:

.. list-table::
   :header-rows: 1

   * - Cycles
     - 0 to 19
     - 20 to 39
     - 40 to 59
     - 60 to 79
     - 80 to 99
     - 100 to 119
     - 120 to 139
     - 140 to 159
     - 160 to 279
     - 280 to 298
   * - Peak to peak (ps)
     - 301.0
     - 471.5
     - 217.7
     - 20.1
     - 6.7
     - 2.6
     - 1.2
     - 0.33
     - 0.21 to 0.41
     - 0.15

The error keeps falling along the filter zero's tail until about 1.4 µs and then holds within 0.4 ps, with no pattern from cycle to cycle. Its mean moves by 0.7 ps over the last 1.5 µs (from -1542.05 to -1542.78 ps), a slow drift in one direction that fits the bank plates' pumping (``band_plate_bias``). Wander over the last 20 cycles is 0.147 ps. The bench's run ends at 1.2 µs, where the same tight run still moves 2.6 ps over the last 20 cycles, so the bench's 6.01 ps at tt still carries the settling tail (``loop_run_settled``).

Run time of the sign-off benches
--------------------------------

The CI rehearsal of commit 00de5d7 took 77 minutes on eight cores, 72.6 of them in the spec check. Its run folders give each run's start and end and the number of ngspice processes running at each moment, counting the command benches' own parallel runs (stress three, model and loop up to four) and the tight loop run that shared the machine. Sharing the eight cores among those processes gives each run's processor time, the time it would take on a core of its own. That model gives 5.97 and 6.12 minutes for refbuf tt samples 1 and 2 and 2.35 minutes for the divider at tt, against 5.5 to 6.4 and 2.17 minutes measured on this machine on 2026-12-22, and 65.2 minutes for the whole spec check against the 72.6 measured, so the estimates below are scaled by 1.11.

.. list-table:: Processor time of the rehearsal's spec check (model of its run folders)
   :header-rows: 1

   * - Bench
     - Runs
     - Processor time (min)
   * - refbuf
     - 30
     - 203.6
   * - divider
     - 33
     - 86.0
   * - stress
     - 3
     - 54.8
   * - loop
     - 3
     - 53.7
   * - model
     - 3
     - 23.3
   * - phases
     - 30
     - 21.7
   * - duty_step
     - 3
     - 19.4
   * - ringstart
     - 3
     - 11.6
   * - nonoverlap
     - 3
     - 10.8
   * - gm, bias, tuning
     - 9
     - 23.4
   * - comparator, logic, gm_offset
     - 14
     - 1.9
   * - all
     - 135
     - 510.2

At one process a core the spec check needs 510 processor-minutes, 64 minutes on eight cores however it is packed. The README's table, read from folder times, gives less for stress, model and loop because it counts one process for each.

Runs start in the order of the rows that read them, the locked rows first (the rehearsal's folder times show it, and ``signoff help`` says nothing about the order). The loop's rows follow those of tuning, refbuf, phases, divider, nonoverlap, bias and model, so its runs start at about 35 minutes in the scaled model, and no project row can move them. Putting the project's stress and duty_step rows first among its own moved the modelled end by less than a minute either way, because the cores stay busy to the end, so the rows keep their order.

The figures below were measured on 2026-12-22 on schematics, on a machine running other simulations on its remaining cores, from copies of the rehearsal's decks with ngspice's ``rusage`` after each analysis or from ``signoff sim signoff/schram.toml BENCH --corner C``. Runs of unchanged decks gave the rehearsal's figures to the last printed digit.

Refbuf bench
   A sample at tt spends its time in 14 runs: five placement runs of 36 ns (8 to 11 s each), eight search runs of 100 to 180 ns (25 to 49 s each) and the final run to 300 ns (84 s), 399 s in all for sample 1. Operating points take 1 to 3 s a run, 4.7 s for the first, about 6% of the sample, so computing them once would save little. The 20 ps step limit sets the number of time points (2,044 for 36 ns). The deck of sample 1 was run at its result, code 38, with the search left out:

   .. list-table:: Refbuf bench at code 38, tt sample 1, placement and final run only
      :header-rows: 1

      * - Step limit (ps)
        - Run time (s)
        - Mean of c1 and c2 less vdd/2 (mV, cycles 15 to 24)
        - vx duty (%)
        - Hold spacing (ps)
      * - 5
        - 411
        - 17.41
        - 50.2186
        - -5.40
      * - 10
        - 204
        - 17.30
        - 50.2155
        - -5.12
      * - 20
        - 153
        - 9.79
        - 50.1823
        - -5.20
      * - 40
        - 102
        - not settled (the held difference jumped from +3.6 to -20 mV after the first cycle)
        - 50.1152
        - -13.04

   At 80 ps the placement never came within 2 mV (-11.3 mV after eight runs). A whole sample at 40 ps took 397 s against 399 s, because its search took two more runs on other decisions and ended at code 39 (50.1509%). The bench keeps its 20 ps limit.

Held samples under-resolved at 20 ps
   Cause: at the refbuf bench's 20 ps limit the mean of the held samples c1 and c2, which reach the sensor through v3 and v4, reads 7.6 mV below the runs at 5 and 10 ps, which agree within 0.1 mV (table above), about one dtrim code, while vx's duty at a fixed code moves by 0.036%. That is enough to move the search by a code where a decision is close. Whole samples at 10 ps kept their codes (38 for tt sample 1, 52 for ss_hot sample 2) and read vx's duty 0.036% and 0.025% higher, 50.2149% and 50.5368% against 50.1790% and 50.5118%, in 560 and 663 s, where tt samples at 20 ps took 331 to 399 s. The duty_step bench runs the same blocks at the same limit. Fix: not made (``refbuf_step_limit``), because 10 ps would add about 80 to 130 processor-minutes to CI.

Divider bench
   Each ratio runs to about 47 ns at the 5 ps limit, which sets the time points (5,045 for the first 25 ns). The operating point takes 0.3 s. The limit was loosened and the nominal runs compared:

   .. list-table:: Divider bench, hold spacing at 6, 7 and 8 (ps) and run time
      :header-rows: 1

      * - Corner
        - Step limit (ps)
        - Spacing 6
        - Spacing 7
        - Spacing 8
        - Run time (s)
      * - tt
        - 5
        - 3.765
        - 3.790
        - 4.405
        - 130
      * - tt
        - 7
        - 3.885
        - 3.970
        - 4.500
        - 96
      * - tt
        - 10
        - 4.085
        - 4.165
        - 4.245
        - 77
      * - ff_cold
        - 5
        - 1.285
        - 1.465
        - 1.450
        - 115
      * - ff_cold
        - 7
        - 1.440
        - 1.320
        - 1.555
        - 91
      * - ff_cold
        - 10
        - 1.660
        - 1.115
        - 1.965
        - 72

   The bench now runs at 7 ps, which moves every spacing by 0.18 ps at most and saves 21 to 26% of a run. 10 ps moved it by up to 0.52 ps. The ring's frequency moves by 0.02% at 7 ps, and the spacing is read against the ring's own periods. At ss_hot (``--samples 2``) the nominal run gave 8.795, 7.310 and 10.225 ps, sample 1 -24.020, -28.465 and -23.845 ps and sample 2 25.730, 24.335 and 27.285 ps, each within 0.14 ps of the rehearsal's, in 83 to 88 s a run. At tt sample 1 gave -17.755, -20.650 and -17.515 ps and sample 2 13.380, 13.925 and 13.960 ps, within 0.10 ps, in 105 and 89 s.

Nonoverlap bench
   Four cases of five reference periods ran at the 2 ps limit. At 4 ps the row's figure gap_ps is 389.68, 509.66 and 297.35 ps at tt, ss_hot and ff_cold, against 389.63, 509.61 and 297.30 ps, every printed gap moves by 0.55 ps at most, and a corner takes 89 to 104 s against 164 s at tt at 2 ps. The bench now runs at 4 ps.

Stress bench
   Each ratio runs a placement run of 30 ns, two null runs of about 37 ns and the stress run of about 223 ns, at 200 points a cycle and reltol 1e-4. In the model of the rehearsal they took 0.6 to 1.0, 0.7 to 1.1 and 3.2 to 3.8 processor-minutes each, and the operating point takes 3.7 s (/8 at tt). In every ratio and corner of the rehearsal the first null run lands at a rail (c1 - c2 of -717 to -1338 mV), because the placement run's estimate of the crystal delay is several hundred picoseconds off (0.45 ns at tt /8), so that run costs about 8 processor-minutes over the three corners. Mending the estimate would move the stress run's crystal delay and with it the stress figures, and was not done.

Operating points
   The ringstart bench spends 91 s of its 234 s at tt in its 36 operating points, because dynamic gmin stepping fails in every case and true gmin stepping completes. ``option noopiter`` gave the same start time in every case and 222 s, within the machine's scatter, and was not kept. Elsewhere it takes less than a tenth of a run.

Loop run of 1.6 µs
   The loop bench was run at tt with its run lengthened to 1.6 µs, so that its last 20 cycles lie past the 1.4 µs at which the tight run holds within 0.4 ps (the loop command with one block worker beside the loop, 12.4 minutes on two cores, the loop's own run 622 s and 70,302 time points). It gave 12.11 ps of wander, a start error of 717.1 ps, 7.063 mW and 9.96% of model agreement. Peak-to-peak phase error over each block of 20 reference cycles, against the tight run's:

   .. list-table::
      :header-rows: 1

      * - Cycles
        - 60 to 79
        - 80 to 99
        - 100 to 119
        - 120 to 139
        - 140 to 159
      * - Bench tolerances (ps)
        - 16.41
        - 5.51
        - 6.01
        - 8.43
        - 12.11
      * - Tight run (ps)
        - 20.1
        - 6.7
        - 2.6
        - 1.2
        - 0.33

Loop wander grew with a longer run
   Cause: at ngspice's default tolerances and a 40 ps step limit the phase error meanders by about ±6 ps with a period of about 20 reference cycles, near the loop's bandwidth, where the tight run has settled, so a 1.6 µs run reads 12.11 ps over its last 20 cycles against the row's 10 ps. The 6.01 ps of the 1.2 µs run is the same meander in a quieter window plus the settling tail. Fix: the bench keeps its 1.2 µs (``loop_run_settled``). A settled figure needs the tight tolerances, about 40 minutes a corner for 1.6 µs.

Duty sensor in its own file
   The subcircuit ``duty_sensor`` moved from ``circuits/schram_core.spice`` to ``circuits/duty_sensor.spice``. It holds a comparator, so it is included as a parent, like the divider, and not listed among the library cells, where it would hide the comparator's layout once that is drawn. The refbuf and duty_step decks include it in place of ``schram_core.spice``, and the stress, model and loop benches add it to their parents. The refbuf bench at tt gave 50.1790% and 50.3666% for samples 1 and 2 (5.5 and 6.4 minutes), and duty_step gave a residual of -0.057 mV at tt and -0.327 mV at ss_hot with no wrong decision (4.7 and 4.4 minutes), the rehearsal's figures. A deck built by the stress bench's code ran on the new file, and so did the loop bench's block and transistor runs at tt.

CI time after these changes
   The table gives each bench's processor time for CI after these changes, from runs on this machine where they were made (scaled to the other corners by the rehearsal's ratios between corners) and from the rehearsal's model elsewhere. The loop bench's run of 1.2 µs is taken from the 1.6 µs run above (pre-runs 1.9 minutes, main run 7.9 minutes at its rate, block runs 4.3 minutes).

   .. list-table:: Processor time of the spec check after these changes
      :header-rows: 1

      * - Bench
        - Runs
        - Measured here (min a run)
        - Processor time (min)
      * - refbuf
        - 30
        - 5.5 and 6.4 (tt samples 1 and 2)
        - 189
      * - divider
        - 33
        - 1.4 to 1.6 (tt, ss_hot, ff_cold and two ss_hot samples)
        - 56
      * - loop
        - 3
        - 14.1 (tt)
        - 41
      * - stress
        - 3
        - 12.2 (tt, 8.0 minutes of wall time on two cores)
        - 37
      * - model
        - 3
        - not run
        - 23
      * - phases
        - 30
        - not run
        - 22
      * - duty_step
        - 3
        - 4.7 (tt)
        - 14
      * - ringstart
        - 3
        - 3.9 (tt)
        - 11
      * - nonoverlap
        - 3
        - 1.5 to 1.7 (every corner)
        - 5
      * - gm, bias, tuning
        - 9
        - not run
        - 23
      * - comparator, logic, gm_offset
        - 14
        - not run
        - 2
      * - all
        - 135
        -
        - 423

   Runs made here took less than the model of the overloaded rehearsal gives (stress 12.2 against 18.2 minutes at tt, duty_step 4.7 against 6.6), so the two estimates bound the CI time. At the rehearsal's ratio of wall time to processor time (72.6 minutes for 510 processor-minutes on eight cores) the 423 processor-minutes give a spec check of about 60 minutes and ``.ci/run`` about 65 with the 4.0 minutes of faults and the setup. The rehearsal's own model with the divider and nonoverlap benches changed gives 62.4 minutes, 69.5 scaled, and about 74 for ``.ci/run``, against 77. Either way the divider and nonoverlap changes save about 20 processor-minutes, 2 to 3 minutes of CI. The loop's runs are the longest single runs, 10 to 14 minutes of transient one after another beside their block runs, and in the scaled model they start at about 35 minutes and end by about 55. The last to end are the stress and duty_step runs. Reaching 45 minutes needs about 330 processor-minutes, and the refbuf bench alone takes about 190 at its 20 ps limit, which is already too coarse for its held samples. ``.ci/run`` was not run.

Bank plate holds
----------------

Every plate of the ring's band bank has a hold device beside its switch: an NMOS of 0.42 by 0.5 µm from the plate to vss, whose gate is vhold. vhold is the gate of a replica of 16 such devices in parallel, fed by a PMOS mirror with about 2.6% of the ring's filtered fixed current (1.1 µA at tt), so each hold carries about 70 nA while its plate is above vss. When the plate dips below vss the hold's source becomes the plate, and its current grows e-fold for each thermal voltage of dip. An off plate therefore settles where the short pulses of current at the bottom of each cycle balance the small steady current over the rest of it, which puts its lowest point 2.5 to 3.5 thermal voltages below ground and its mean near mid-supply. An on plate is held by its switch, and its hold carries nothing. The hold's model adds no node and the replica branch draws 2.2 µA from the supply.

The switches are folded in two with the plate on the shared drain and are 0.8, 1.2, 2.2, 4.2 and 8 µm wide for units 0 to 4, so that an on plate bounces by less than 50 mV as its node swings. Unit 0 is one MIM unit of 1.27 by 1.27 µm, half the area of the others, in place of two full units in series. The force devices on the stage outputs are folded in two. The half-size unit and the folded force devices pay for the wider switches' junctions at band 0.

An off unit's loss in its hold is an estimate: the hold dissipates about its current times the plate's mean voltage, which at tt is an equivalent of about 0.15 µS beside 12 µS of reactance for unit 0 at 600 MHz (ωRC about 80) and more than 150 for units 1 to 4. The holds' shot noise, with five holds on a node, is about 0.3% of the noise power of a stage's switching pair (gm near 2 mS), so the ring's phase noise rises by less than 0.02 dB. Neither estimate is simulated.

The bank bench (``benches/bank.sp``) runs the ring with its bias, both clock drivers into 150 fF and the divider's first cell on ck and ckb. The ring is released at band 15 with vctrl at 0.9 V through 20 kΩ and stepped to band 16 at 2.05 µs, which turns units 0 to 3 off and unit 4 on. The bench prints the mean frequency over 1.8 to 2 µs after each event against 0.1 to 0.3 µs after it, the lowest and highest voltage of every plate, on or off, from 0.2 µs after each event, the lowest plate voltage within those first 0.2 µs (event_low_v), and the largest gate-source, gate-drain or drain-source voltage of every switch and hold. The windows end 2 µs after each event and not 5 µs, because 4.1 µs of run already takes 7 to 13 minutes a corner. The only slower time constant left in the ring is the fixed-current filter's 2.7 µs, which a band step does not disturb.

The figures below come from ``signoff sim signoff/schram.toml bank --corner C`` and ``signoff sim signoff/schram.toml tuning --corner C`` on 2026-12-22 (schematic), on commit 05299f3 of this change. The old ring's figures are from the first attempt's bank bench on 2026-12-21 at ss_hot (5 µs after each event), as recorded in its notes (commit e7b3af7).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - old ring, ss_hot
   * - plates' lowest, from 0.2 µs (V)
     - -0.071
     - -0.085
     - -0.064
     - -0.42 to -0.21 every cycle
   * - plates' highest (V)
     - 1.644
     - 1.564
     - 1.723
     - 1.48
   * - plates' lowest within 0.2 µs of an event (V)
     - -0.772
     - -0.708
     - -0.764
     -
   * - bank devices' largest terminal voltage (V)
     - 1.857
     - 1.779
     - 1.936
     -
   * - drift after the release (ppm)
     - +3.0
     - -0.2
     - -3.7
     - -148
   * - drift after a band step (ppm)
     - +5.0
     - +5.0
     - -15.1
     - -76
   * - bench wall time (minutes)
     - 8.0
     - 6.9
     - 12.6
     -

The drift after the step came out at +5.03 ppm in four runs at three corners on both hold currents, and at -15.1 ppm in the last run at ff_cold. +5.03 ppm is 1.0 ps over the 0.2 µs window, which hints at the bench's reading of the edges rather than the ring, but the cause was not found. A development run at tt read its windows to within 0.3 ppm both from their end edges and from a straight line through every edge.

The tuning bench on the new ring gives the rows below, against the CI rehearsal of commit 00de5d7 in brackets. The loop presets and ``benches/tuning_table.csv`` were written from these runs (``python3 -m schram.presets --reuse`` and ``python3 -m schram.tuning_table --logs``). ss_hot still reaches 800 MHz on band 0, now at vctrl 0.873 V with 141.5 MHz/V (0.861 V and 144.4 MHz/V before), and the gain trim at ff_cold moved from code 5 to 4 (461.2 against 460.3 MHz/V). ``rtl/gtrim_table.svh`` depends on the Gm law only and came out unchanged from its generator. Each tuning run took 2.1 to 3.9 minutes with another run on the second core.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ff_cold
   * - range_low (MHz, at most 600)
     - 438.3 (434.3)
     - 322.8 (320.9)
     - 560.2 (553.5)
   * - range_high (MHz, at least 800)
     - 1116.0 (1122.6)
     - 838.4 (840.1)
     - 1471.1 (1482.6)
   * - band_overlap (%, at least 5)
     - 18.6 (18.7)
     - 9.2 (9.1)
     - 36.1 (36.5)

The closed loop on the new ring and presets (``signoff sim signoff/schram.toml loop --corner C``, 2026-12-22, schematic) gives the figures below, against the CI rehearsal of commit 00de5d7 in brackets. Wander is still read over the last 20 cycles of a 1.2 µs run. A run at tt on commit 1064350 of this change, with half the hold current and a preset of 0.7953 V, gave 7.36 ps, and its last 20 cycles were a smooth tail of the filter zero falling about 0.35 ps a cycle, so the figure moves with the start as much as with the ring (``loop_run_settled``). Each run took the minutes given with one other run on the second core, after the bench's own block runs, which take three more workers for its first three to four minutes.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ff_cold
   * - lock_typical, lock_corners: wander (ps, at most 10)
     - 2.69 (6.01)
     - 6.72 (6.75)
     - 7.79 (6.17)
   * - lock_start (ps, at least 300)
     - 689.3 (714.8)
     - 677.5 (620.6)
     - 633.5 (603.2)
   * - model_agreement (%, at most 20)
     - 7.05 (9.90)
     - 5.91 (12.32)
     - 7.45 (10.62)
   * - power (mW, at most 10)
     - 7.05 (7.06)
     - 5.76
     - 8.79
   * - bench wall time (minutes)
     - 11.2
     - 14.9
     - 14.5

Wander fell at tt, held at ss_hot and rose at ff_cold, all within the 10 ps limit. The ring start-up bench (``signoff sim signoff/schram.toml ringstart --corner C``, 2026-12-22, schematic) starts every case at every corner, in at most 7.06 ns at tt, 13.36 ns at ss_hot and 4.80 ns at ff_cold (4.6, 4.3 and 3.6 minutes), against 7.1, 10.6 and 4.8 ns in the CI rehearsal. The phases bench at tt without mismatch (``--samples 0``, 0.7 minutes) gives a skew of -0.39 to -0.36 ps and an output duty of 49.44 to 49.73% at 600 and 800 MHz. With its ten mismatch samples (``--samples 10``, 7 minutes on one core) the skew spans -5.27 to +5.17 ps and the duty 48.84 to 50.29%, against -3.07 to +4.11 ps and 48.99 to 50.08% in the CI rehearsal, inside the ±15 ps and 48 to 52% limits.

Wider switches and holds slowed band 0
   Cause: switches twice the old width in one finger, with holds of one to four minimum devices scaled to their units, put enough junction on the off plates that band 0 at ss_hot fell from 840 to 784 MHz at vctrl 1.3 V (development runs of the tuning bench on bands 0, 1, 30 and 31, 2026-12-22, schematic). Fix: the switches are folded in two, every hold is one minimum device, unit 0 is a half-size unit, whose off state leaves about 0.6 fF on the node where the series pair left 3.4 fF, and the force devices are folded in two. Band 0 came back to 838 MHz.

On plates bounced past the gate-drain limit
   Cause: the on switch's resistance carries the unit's current as its node swings, so the plate bounces below ground. With the old switches the on plates reached -0.18 to -0.20 V every cycle at ss_hot, and with twice the width the on plates of units 0 and 1 still reached -0.069 V at ff_cold, 1.959 V from the switch's gate at 1.89 V (development runs of the bank bench, 2026-12-22, schematic). Fix: the widths above, which keep every on plate within about 50 mV of ground.

Plates of unit 4 late after the release
   Cause: while en is low every off plate sits at vss, and the plates of unit 4 on the nodes that en holds at vdd (a1, b2, a3, b4) are driven about 0.7 V below ground by the first falling edge. With 34 nA a hold they were still 0.12 V below ground 0.1 µs later at ss_hot. Fix: twice the hold current, and the bench reads the plates from 0.2 µs after each event. Holds twice and four times as wide on units 3 and 4 settled them sooner, but moved band 0's 800 MHz point at ss_hot from vctrl 0.873 to 0.936 V (128 MHz/V), so they were dropped. A band step that turns a unit off does the same to its plate, which is printed as event_low_v. This is a property of a bottom-plate switch and lasts less than 0.2 µs.

Drift after the release came from the bench's rshunt
   Cause: ``option rshunt=1e9`` puts 1 GΩ from every node to ground, which pulls about 1.8 nA from the ring's filtered current node (ibf). ibf then settles 0.9 mV below ib_ring through the filter's 0.5 MΩ over several microseconds after the short across it opens, and the ring drifted by about -115 ppm in the first microsecond at tt with the plates already settled (development run of the bank bench, 2026-12-22, schematic). The first attempt's -104 ppm after the release was probably this, since its bench had the same option. The loop bench has no rshunt. Fix: the bank bench sets rshunt to 1e12, which the operating point at ff_cold still accepts.

Filter short left charge on ibf
   Cause: the switch that shorts the fixed-current filter while en is low put -0.1 mV on ibf as it opened, which settled through the filter's 2.7 µs and moved the ring by about +20 ppm over the first microsecond at ss_hot (development run, 2026-12-22, schematic). Fix: a dummy of half its width on ibf, driven from enbuf. The drift after the release is now within ±1 ppm at ss_hot.


Detector drawing against the netlist
------------------------------------

The second drawing (``layout/detector.py``, ``doc/layout.rst``) starts from the first one's construction and follows the netlist instead of a fixed device list. It was checked with ``signoff run ... --only drc,lvs,pex`` on scratch configurations of kind analog whose schematic is a copy of ``circuits/detector.spice`` with its ideal estimates removed, on 2026-12-22. The scratch copies were the present detector, one with 14 transistors at twice their width, 13 devices (5 of them capacitors) multiplied by 2 or 3, c1 and c2 as four units and an inverter and a capacitor added, one with every third transistor twice as wide, four lengths doubled and c3, c4, the booster capacitors and six transistors doubled by m, the detector of the first resizing kept in the history at e44dcd6, which removes 36 devices and adds 14, and the resized detector of commit 681d221 on its own branch, which removes 36 devices and adds 18. All five passed DRC in KLayout and Magic and matched in LVS after the fixes below.

LVS refuses the schematic's estimates
   Cause: ``circuits/detector.spice`` keeps its ten estimated wire loads (cw_*) as ideal capacitors, because every other bench still simulates the schematic, and signoff's lvs fails a schematic that holds ideal elements before it compares anything. The check has no key that leaves an element out, so ``signoff/detector.toml`` fails lvs on this tree (``detector:lvs``), while the same drawing matches a copy without them (185 devices and 13 ports). The only other way is to name such a copy in the cell's schematic key, which would compare the drawing with a netlist that no bench simulates. The drawing carries no capacitor for an estimate, and the estimates leave the schematic when the detector gets its layout in ``signoff/schram.toml``.

Thin device inside a thick group
   Cause: the first resizing's new thin hld inverters (xmpb1a, xmnb1a) were placed beside the thick booster devices that share their nets, which split the thick group and left a thin well 0.8 µm from a thick one (Magic nwell.8, 2 µm). Fix: a device missing from the order goes beside the device of the same oxide that shares most nets with it.

Two drops of one net on one spot
   Cause: two terminals of one net 0.14 µm apart each put a via2 on the track, and the overlapping cuts made a 0.34 by 0.2 µm via2 (KLayout via2.1a, Magic via2 width). The same happened to via3 under two capacitor straps. Fix: a drop within 0.5 µm of the last via of its net on that track joins it on met2 (met4 for straps) and puts no via of its own.

Cuts a grid step narrow
   Cause: capacitors placed at an x off the 5 nm grid gave via3 cuts whose two edges were snapped apart, 0.195 µm wide and 0.195 µm apart (KLayout via3.1_a, via3.2). Fix: every cut's centre is put on the grid before its edges, and capacitors and the bands' offsets on a 10 nm grid.

Booster wells merged with vdd
   Cause: the resized detector of the branch that sizes it for the drawn wiring (commit 681d221) adds a thick p device on vdd's body beside each bottom-plate switch (xmpx1, xmpx2). Placed beside the booster devices, its well lay 0.5 µm into the well of top1, so the merged well shorted top1 and top2 to vdd in LVS. Fix: a p device on another body or oxide than the last one starts 3.2 µm past it, so that each well keeps 2 µm from the next.

v3 and v4 shorted
   Cause: with c3 and c4 multiplied, their units alternated in the hold row, so the spans of v3 and v4 overlapped on the one track that the plan gives them, and LVS found the ports shorted. Fix: the units of c3 lie on the v3 side and those of c4 on the v4 side, and a planned net that would overlap its track's neighbour gets a track of its own.

Hold spacing on the extracted detector
   Cause: the detector is still at the sizes that were chosen against 0 to 10 fF of estimated wiring, and the drawing gives it 6 to 47 fF a node, as the first drawing did. The two holds come 67 to 120 ps closer together than half a reference period at tt and ff_cold, and at ss_hot gate2 never falls through mid-supply. In the stress bench at tt the nonoverlap generator makes no phi2b pulse at 6 and 8 on the extraction, so that bench gives no value (``doc/layout.rst``, Extracted against schematic). Fix: the resizing for the drawn wiring, made apart from the drawing; the row stands as ``detector:spec:hold_spacing``.

Detector wiring cut to its estimates
------------------------------------

The third drawing cuts the wiring on the detector's timing nodes to the estimates with which the resized detector was sized (``doc/layout.rst``, Wiring by node). Each change was measured by the per-node sums of the extraction of ``signoff run ... --only drc,lvs,pex`` on scratch configurations for the resized detector (commit 681d221 of the branch that resizes it) and for this tree's detector, on 2026-12-22. After the last change the five scratch netlists of the second drawing, this tree's detector among them, were drawn and checked again: DRC clean in KLayout and Magic and LVS matched for every one. The resized detector's nodes after each change, in fF, against estimates of 24.9, 20.8, 16.2, 46.8, 34.0 and 18.8:

.. list-table::
   :header-rows: 1

   * - Change
     - bot1
     - top1
     - gate2
     - trk1
     - hld2
     - vx
   * - first pass
     - 50.0
     - 44.1
     - 37.9
     - 72.3
     - 54.0
     - 31.3
   * - capacitors contacted down one column of via3
     - 25.0
     - 17.2
     - 37.9
     - 72.3
     - 53.9
     - 31.3
   * - the core's side ordered by the search
     - 25.1
     - 16.5
     - 36.0
     - 55.8
     - 47.1
     - 25.0
   * - empty tracks beside the timing nodes, one vss track between the phases
     - 25.7
     - 19.3
     - 34.8
     - 53.4
     - 46.6
     - 21.8
   * - one drop a net of each transistor, feeds inside both bands' spans
     - 23.7
     - 17.5
     - 26.0
     - 46.6
     - 44.4
     - 21.5
   * - timing tracks in the order of their pins
     - 22.5
     - 17.4
     - 23.9
     - 47.5
     - 41.3
     - 21.6
   * - vx lowest, held samples above the timing nodes, unused shields removed
     - 20.8
     - 17.4
     - 20.5
     - 45.1
     - 34.0
     - 18.1

The drops through the channel turned out to carry most of each node's wiring: hld's twelve drops of about 11 µm each outweighed its 70 µm track, so the channel's height, and which tracks every drop crosses, mattered more than the tracks' own spacing. Three variants were measured and dropped. The timing tracks without empty tracks beside them left hld and gate where they were. Counting ctl1 and ctl2 among the timing nodes in the search cut ctl by 2 to 3 fF and raised hld by 1.5 fF. The hld track between trk1 and trk2, with no grounded track between the phases, gave each hld the same 6.5 to 6.9 fF to its own phase but 2.5 fF more on hld2 than on hld1, and 36.75 ps of hold spacing at ss_hot against 31.28 ps for the plan kept at that step (``signoff sim`` of the resized detector's extraction).

This tree's detector, still at the sizes chosen against 0 to 10 fF of estimated wiring, carries less wiring on every timing node in this drawing than in the first pass, yet its holds lie further apart: -127.29 and -92.14 ps at tt and ff_cold against -119.57 and -84.46 ps, with no value at ss_hot as before (``signoff run signoff/detector.toml -j 1``, 2026-12-22, extracted). At tt its divider bench gives -124.02 ps and its stress bench finds the phi2b pulses again, at 1.9134 V, but with 9.328 mV of held scatter against 3.5 mV (scratch copy of ``signoff/schram.toml`` with the detector's layout). The cause was not traced, because that detector is being replaced by the resized one.

Capacitor row placed again without end
   Cause: with the core's side reordered, the leftmost capacitor came to lie a rounding error short of 1.0 µm, so the band was placed again from the same start until Python's recursion limit. Fix: the test allows 1e-6 µm.

vss stack off the grid
   Cause: the vss stack beside a capacitor took its x from the capacitor's slot before rounding, so its via2 was centred on the grid while the edges of its met2 were snapped apart, with 0.035 µm of enclosure (KLayout via2.4, Magic via2.4a), on this tree's detector once the side was reordered. Fix: the stack's x is put on the 10 nm grid first.

Outer columns' bar beside the joined vdd rails
   Cause: the met1 bar that joins a transistor's outer columns under its diffusion lay 0.15 µm from the vdd rail, which the plate between the bands makes a wide metal that needs 0.28 µm (KLayout m1.3ab, Magic met1.3b), on the resized detector. Fix: the bar is 0.14 µm high and 0.28 µm from the rail, and the other columns' met1 ends 0.03 µm past their mcons, which keeps 0.14 µm to the bar.

Planted fault lost with the fixed order
   Cause: the booster's well fault patched the fixed device order of the core, which the order search replaced, so the patch no longer applied and the fault check reported an error. Fix: the patch now gives the first booster's well tap itself as its mirror image, and LVS of a scratch configuration without the estimates catches it.

Hold runs side by side
   Cause: two ``signoff sim`` runs of one configuration share its run folder, so the second one stops at once. Fix: each corner run beside another takes its own ``--out``.

gate over its estimate and the spacing at ss_hot
   Cause: on the resized detector gate1 and gate2 stay 0.7 and 4.3 fF over their estimates, gate2 with 4.3 fF to casc2 inside xmne2, which the resizing made twice as wide as xmne1. Every other timing node is at or under its estimate. The hold spacing on the extraction came down to 9.96, 31.00 and 6.52 ps at tt, ss_hot and ff_cold against 14.85, 38.44 and 10.49 ps in the first pass, and ss_hot still misses at /8, 17 ps above the schematic with its estimates. The estimates are capacitors to vss, while the drawing's wiring is largely coupling between nets that switch, such as trk and hld, which the inverter between them multiplies. Fix: not made in the drawing. The detector is to be resized against this drawing's extraction.

Model bench on the held bank
----------------------------

Impulse-sensitivity kicks in three bunches
   Cause: the model bench times its 32 kicks on the ring's nodes a1 and a2 at golden-ratio places of an 800 MHz period. On the ring with the held bank the preset vctrl at ss_hot gave 804.3 MHz in the kick deck, so each kick on one node moved on by 0.32 of a cycle instead of a golden-ratio step, and the kicks fell in three bunches with gaps of 0.32 cycle. The bench stopped at ss_hot in the CI rehearsal of 2026-12-22 (commit f8cb688), so bandwidth, phase_margin and lock_time had no value there. A run of the same deck with kicks of a quarter of the charge gave the same bunches, so the schedule and not the kicks' size was at fault. Fix: the bench first runs the ring free for 30 ns and times the kicks on the period it measures. ``signoff sim signoff/schram.toml model --corner tt,ss_hot,ff_cold`` on 2026-12-22 (schematic and model) then gave every row at every corner: bandwidth 3.72 to 3.75, 3.34 to 3.50 and 4.05 to 5.15 MHz, phase margin 64.97, 66.45 and 61.62°, lock time 17.80, 17.21 and 17.87 µs, and a jitter estimate of 2.67 ps at tt (2.59 ps in the rehearsal, with the kicks timed on 800 MHz).
