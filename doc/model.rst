Phase-domain model
==================

The loop is modelled in the phase domain by ``schram/model.py``. Its open-loop gain is

.. math::

   G(s) = K_{PD} \, G_m \, Z(s) \, D(s) \, \frac{2\pi K_{VCO}}{N s}

where :math:`K_{PD} = 2 S T_{ref} / 2\pi` is the detector gain from the slope S of vx at the hold instant, :math:`Z(s)` is the filter (R in series with Cz, Cp in shunt), and :math:`D(s)` is the detector's sampling. Each held sample moves onto its hold capacitor a transfer time after its hold instant, only the fraction ``share`` of it reaches that capacitor, and it then holds for a reference period, so

.. math::

   D(s) = \frac{1 - e^{-sT}}{sT} \cdot \frac{\mathrm{share}}{1 - (1 - \mathrm{share}) e^{-sT}} \cdot e^{-s t_{transfer}}.

The bandwidth is the -3 dB frequency of the closed loop :math:`G / (1 + G)`, and the phase margin is read at the crossover of :math:`|G|`. Both are printed for /6, /7 and /8 with the gain trim that the logic's rule picks at the corner, and the rows take the worst.

Inputs
------

Every input is measured by the bench's own block runs at its corner (``schram/modelbench.py``, ``measure_blocks``). Nothing is read from another bench or from an earlier run.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Run
   * - Detector gain, transfer time, share, edge jitter, vctrl ripple current
     - refbuf, detector, nonoverlap and Gm stage driven by ring-shaped clocks, with the reference stepped in phase
   * - Band, window-end frequencies, D128 and local K_VCO at 600, 700 and 800 MHz
     - ring tuning runs at the window ends and either side of each target
   * - Gm at the gain trim codes used, and its output noise
     - Gm stage operating point, ``.noise``
   * - R, Cz and Cp
     - AC admittance of the filter, fitted
   * - Ring impulse sensitivity and noise
     - 32 charge kicks of 10 fC in one transient, and ``.noise`` at the cycle's bias points
   * - Reference-path noise
     - refbuf ``.noise`` over its slope, the crystal, kT/C of the samplers

Random jitter and phase noise from the model are estimates built from these simulated sensitivities and device noise. The jitter of a noiseless transient is never reported as random jitter.

Agreement with the transistor loop
----------------------------------

The loop bench runs the transistor loop at /8 and, beside it, the block runs that the model needs (without the noise runs), at the same corner. The transistor run starts several hundred picoseconds from its settled phase, a reference phase step, and it records its phase error, vctrl, the zero's voltage vz and the held samples v3 and v4 at the start of every reference cycle. Errors and held samples are taken relative to what the run settles to (their means over the last 20 reference cycles).

The model's time response is a discrete-time run of the same loop (``model.settle``): the rising and falling reference edges are sampled half a period apart, each held sample moves onto its capacitor with its share after the transfer time, and the Gm stage drives the filter between moves. The stage follows its large-signal transfer at the transistor run's gain trim code, measured at the corner out to ±1 V of held difference and taken less its current at zero input. The held samples are clipped at half the supply, the swing of vx about its crossing.

The comparison covers the small-signal part of the settling, from the first cycle in which the transistor run's error lies within 250 ps of its settled phase. The model is started at that cycle from the transistor run's own state there: its phase error, vctrl and vz, and v3 and v4. The model's starting error is adjusted, by a few secant steps, until its first cycle's mean error equals the transistor run's, because each figure is a mean over a reference cycle. The large-signal start, where the held samples clip and the reference buffer is still starting, is left out.

``agree_pct`` is the largest difference between the two phase-error curves over that part, one value a reference cycle, as a percentage of the step (the transistor run's first cycle's error from its settled phase). The cases in ``tests/test_model.py`` give the known answers: the model's own curve, and the same curve moved by a constant 40 ps, agree to under 0.5%; a 40 ps bump in five cycles of a 400 ps step gives 10% in either sign; a bump in the large-signal start is left out; the same settling three cycles late agrees to under 0.5%; a loop of half the gain gives more than 10%; and input that is too short, not finite, without one state a cycle or never leaving its settled phase fails.
