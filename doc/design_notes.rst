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

Reference buffer and bias
-------------------------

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

Detector, Gm stage, comparator and filter
-----------------------------------------

Divider gave /9 in place of /7
   Cause: the first cell's modin was tied to the forced-high range-extension net. Fix: it takes the second cell's modout.

div high for five cycles at /8 from 1.4 GHz
   Cause: the third cell's modout arrives about 0.8 ring periods after ck falls, on the closing edge of the retiming latch. Fix: it is re-latched on the first cell's output before the ck latches.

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
   Cause: small tails and mirror units gave 88 nA (σ) of output offset in a 20-sample mismatch run at tt. Fix, partial: tails of w 20, l 4 µm and 4/4 µm mirror units halve it to 42 nA, still about 40 mV input-referred, or 10 ps of static phase error. It is listed as open.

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
