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

Detector with its drawn wiring
------------------------------

The detector's schematic carries the wiring of its first drawing as wire loads: each net's total extracted capacitance (to ground and to every other net) is one capacitor to vss named after the net, ``cw_NET``, grouped at the end of the subcircuit. The figures come from a capacitance-only extraction of the drawing of commit a915e1c, made again in a scratch copy of that commit (``make layout``, then ``signoff run signoff/detector.toml --only pex``, 2026-12-21), and they agree with the table of that commit's ``doc/layout.rst``. Four nodes that the drawing did not have (hlb1, hlb2, x1 and x2) are estimated from their fan-out and span. The estimates are plain capacitors so that they can be dropped when the block is drawn again; every capacitor that belongs to the circuit is a MIM device.

Figures named "development run" come from scratch decks made from the divider bench's deck with the detector's nodes probed, at one ratio. Every other figure is a ``signoff sim signoff/schram.toml BENCH --corner C`` run on the schematic of 2026-12-21.

Flops, delays and phases slowed by the wiring
   Cause: with the wire loads on the detector as it stood, flop output to hold went from 188 to 385 ps, phi1 rose 2.40 ns after qa instead of 1.14 ns (development runs at tt, /6), the divider bench gave -69.3, -91.5 and -64.0 ps at /6, 7 and 8 at tt, and the nonoverlap bench found no phi2b at 1.15 GHz, /7 at tt, where phi2 ended 441 ps after phi1 rose. The timing rested on starved delays and MIM loads of 5 to 25 fF, which the 10 to 47 fF of wiring outweighs. Fix: the MIM loads on nodes whose wiring now exceeds them are removed (the flops' held nodes and inverter outputs, qa, qb, div, divb, late1, late2, trk1, trk2, phi1 and spare2), each starved delay is one plain inverter (late1 from qa, late2 from late1, spare1 from qb), the flops are larger (gates of 2 and 3 µm, inverters of 4/2 and 3/1.5 µm, q drivers of 8/4 µm) and the trk drivers are 3 and 4 µm. Flop output to hold is now about 180 ps at tt and 230 ps at ss_hot, and phi1 rises 1.0 ns after qa at tt and 1.3 ns at ss_hot (development runs, /6).

Boost collapsed
   Cause: the gate drew its charge from the top plate while the gate pull-down was still on and after the bottom plate had been let go, so the top plate's charge went into the pull-down and into bot's wiring. ctl fell 120 to 220 ps after hld, because its 1 µm thick pull-down fought the 8 µm pull-up as trk rose slowly, and the 4 µm thick switch from top to gate charged about 55 fF of gate at 1 V/ns. gate1 and gate2 reached only 1.70 and 1.81 V, against 2.21 and 3.16 V without the wiring, and bot1 trailed vx by 0.5 V (development runs at tt, /6). Fix: ctl is pulled down through a series pair gated by trk and by hlb (hld through a plain inverter), so that it falls only once hld has fallen, and a thick p device on hlb pulls it up beside the one on trk. The bottom-plate switch to vss is driven by hldd, the late dummies' delayed hld, so the plate is let go about 1 ns after hld falls, when the gate has its charge. The boost capacitor is 15 µm (450 fF), the top-to-gate switch 8 µm, the ctl pull-downs 6 µm, the top plate's precharge 4 µm and the bottom-plate switch 12 µm. 150 ps before the holds the gates now stand 1.12 V (gate1, rising vx) and 1.36 V (gate2, falling vx) over vx at tt, and 1.17 and 1.38 V at ff_cold (stress bench, /6).

Hold instants apart on the two edges of vx
   Cause: gate2 holds on vx's falling edge from about 0.4 V higher than gate1 on the rising edge, because bot1 trails a rising vx through its bottom-plate switch while bot2 follows a falling one closely. With 16 µm and 8 µm pull-downs gate2 took 80 and 110 ps from hld to mid-supply at tt and ss_hot, against 61 and 82 ps for gate1, and the spacing moved by 19 and 28 ps (development runs, /6). Fix: gate pull-downs of 48 µm (thick) over 24 µm (thin) and hld pull-ups of 24 µm, which leave 4 to 7 ps.

Flop b slower than flop a
   Cause: sb, snb and qb carry 1.3, 1.6 and 4.2 fF more wiring than sa, sna and qa, and qa rose 13 ps (tt) and 16 ps (ss_hot) early against qb (development runs, /6). Fix: flop b's master inverter, slave gates, slave inverters and qb's driver are 1.03 to 1.13 times flop a's, the ratio of their nodes' loads, which brings qa and qb within 2 ps at /6 at both corners.

Flop b late at /7
   Cause: at /7 flop b takes div on ckb, half a ring period after the divider moves it, and div's edge arrives with a slow tail under its wiring (0.1 V still 100 ps before clkb rises at ss_hot). The master closes with mb 70 mV off the rail, mnb's pull-up is weaker, and sb rises 11 ps slower than at /6 (development runs, ss_hot). The divider bench gives -9.08 ps at /7 against +1.8 ps at /6 and 8 at ss_hot. Wider master gates and master inverters gained 2 ps. Weak keepers on ma and mb pulled the tail to the rail, but as latches they powered up in a state that put the first hold a reference cycle late at ss_hot /7, where the divider bench's first pass then found no second hold within 16 ns. Fix: not made. The ±25 ps row holds, and the plan's 3 ps is listed in ``signoff/pending`` (hold_spacing_plan).

Held nodes at the operating point
   Cause: when ngspice looks for the operating point the ring clocks sit at their start level, so flop a's slave node sa, flop b's slave node sb (/6 and /8) or its master node mb (/7) is cut off by an open transmission gate, with only leakage to set it. Leaks of 0.42 by 10 µm to vss on ma, sa, mb and sb put qa and qb low at the operating point, and at ss_hot /7 the first hold then came a reference cycle late, so the divider bench's first pass failed. Leaks towards the other rail on sa and mb (qa high, qb low, sampler 1 tracking) left flop b 45 ps slower than flop a at tt /7, for a cause not found. Fix: none. The held nodes float by design, each for half a ring period at most in operation, set at the operating point through the gates' leakage. The divider, nonoverlap and refbuf benches at every corner reach their operating points by gmin stepping, without ngspice's transient fallback. Two more kinds of node float by design: the held samples (c1, c2, v3 and v4) and, while a sampler tracks, its booster's top plate and gate, which keep the capacitor's charge.

Stack nodes past the rail at ff_cold
   Cause: with faster qa and qb edges, qa's rise lifted n6 to 1.954 V, 1.959 V across xmp7, and spare1, lighter than late1, rang to 1.951 V across xmnd31 (stress bench, ff_cold). Fix: 32 fF MIM (4 µm) on n4 and n6 and 10 fF on spare1, as much as late1's gates. The stress bench then gives 1.9457 V at ff_cold, from the sampler xmns2's gate to vx.

Samplers let go of vx unequally
   Cause: c1 and c2 carry about 30 fF of wiring beside their 100 fF, and the boost leaves the gates 1.1 to 1.4 V over vx. In the stress bench at tt /6, with the held samples placed at their null, c1 equals vx within 5 mV when gate1 crosses mid-supply on vx's rising edge, while c2 stands 0.19 V above vx when gate2 does on the falling edge (0.17 V at ff_cold). The two samples are therefore taken at instants that stand apart from their gates' crossings by different amounts, which the hold spacing measured at the gates does not show. Fix: not made. The duty trim cannot see this skew, so it reaches vx's duty; row ref_duty measures it.

Reference duty trim runs to its top code
   Cause: not found. In the refbuf bench at tt (nominal) the two held samples, placed equal, stand at 0.59 V at dtrim 32 against vmid at 0.90 V, each code adds about 5 mV, and the search ends at code 63 with the samples at 0.75 V and vx at 47.49%. At ff_cold it ends at code 63 with vx at 49.33%, and at ss_hot the placement leaves the samples at 0.66 and 0.09 V and gives no value. The skew between the samplers' instants (see above) points the same way, but 0.31 V is about 140 ps of vx's slope on each edge, more than that skew explains. Late dummies that take hldd without the bottom-plate switch's load (hldd rose 595 ps after the hold at tt, after phi2 at 481 ps, stress bench) gave the same 47.46% in a development run of the refbuf deck at tt. Fix: not made. The detector as committed fails row ref_duty, and with the trim at a rail the logic would set cal_error.

Wander over the limit at tt and ff_cold
   Cause: the loop bench at tt gives 10.63 ps. The phase overshoots to -534 ps and creeps back along the filter zero's tail, still moving 0.5 to 2 ps a cycle over the last 20 cycles of the 1.2 µs run (design review L12). ss_hot settles to 4.36 ps. At ff_cold the bench gives 11.81 ps, the phase holding within 4 ps for twelve cycles and then rising by about 10 ps over the last eight. Fix: not made.

The figures below compare the rows before and after. "Before" is the detector without the wiring (README, CI rehearsal of 2026-12-21 on dbf0c54, schematic). "Wired, first sizes" is the same detector with the wire loads added, run at tt only. "After" is the detector as committed, with the wire loads (``signoff sim``, 2026-12-21, schematic, refbuf without mismatch samples). The drawing of a915e1c itself, extracted, gave -178.8 ps at tt and -55.4 ps at ff_cold and no hold at ss_hot on the divider bench (that commit's notes).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Before (tt, ss_hot, ff_cold)
     - Wired, first sizes (tt)
     - After, tt
     - After, ss_hot
     - After, ff_cold
   * - phase_spacing (ps, /6, /7, /8)
     - ±25 (plan 3)
     - 3.14, 8.10, 0.77 (worst)
     - -69.3, -91.5, -64.0
     - 4.80, -0.25, 4.80
     - 1.78, -9.08, 1.84
     - 3.11, 0.54, 3.16
   * - divider_count
     - 1
     - 1, 1, 1
     - 1
     - 1
     - 1
     - 1
   * - nonoverlap_gap (ps)
     - ≥ 100
     - 389.6, 509.6, 297.3
     - no value (no phi2b at 1.15 GHz, /7)
     - 394.6
     - 512.9
     - 314.7
   * - detector_stress (V)
     - ≤ 1.95
     - 1.853, 1.760, 1.946
     - not run
     - 1.8533
     - 1.7602
     - 1.9457
   * - held_scatter (mV)
     - ≤ 3.5
     - 0.066, 0.388, 0.104
     - not run
     - 0.078
     - 0.311
     - 0.095
   * - lock_typical, lock_corners (ps)
     - ≤ 10
     - 9.64, 9.15, 5.84
     - not run
     - 10.63
     - 4.36
     - 11.81
   * - lock_start (ps)
     - ≥ 300
     - 746.4, 561.2, 619.5
     - not run
     - 753.2
     - 655.2
     - 836.4
   * - model_agreement (%)
     - ≤ 20
     - 9.74, 10.30, 12.83
     - not run
     - 7.69
     - 17.27
     - 8.17
   * - power (mW)
     - ≤ 10
     - 7.03 (tt)
     - not run
     - 7.66
     - 6.22
     - 9.56
   * - ref_duty (%, no mismatch), dtrim
     - 49.5 to 50.5
     - 49.72 to 50.34, 49.50 to 50.55, 49.52 to 50.21 (10 samples)
     - not run
     - 47.49, code 63
     - no value: the placement left the held samples at 0.66 and 0.09 V
     - 49.33, code 63

Run times of the benches on the committed detector, each with one other bench or the loop sharing the machine: divider 4.9, 3.7 and 3.0 minutes at tt, ss_hot and ff_cold, nonoverlap 3.1, 4.5 and 3.1, stress 6.7, 10.5 and 6.0 (three workers), loop 15.3, 13.3 and 13.4, refbuf without samples 5.2, 12.1 and 5.1.
