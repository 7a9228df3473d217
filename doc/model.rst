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

The loop bench runs the transistor loop at /8 and, beside it, the block runs that the model needs (without the noise runs), at the same corner. The model is then started from the transistor run's own starting state: the phase error of its first reference cycle, the preset vctrl and the zero's voltage (both preset to the same value), with vctrl relative to the settled value of the transistor run (its mean over the last 20 reference cycles). The model uses the Gm of the gain trim code that the transistor run holds, and the Gm stage's large-signal transfer at that code, measured at the corner out to ±1 V of held difference and taken less its current at zero input (the loop settles where the offset is nulled, and both runs are compared from their settled phases).

The model's time response is a discrete-time run of the same loop (``model.settle``): the rising and falling reference edges are sampled half a period apart, each held sample moves onto its capacitor with its share after the transfer time, and Gm drives the filter between moves. The held samples are clipped at half the supply, the swing of vx about its crossing.

``agree_pct`` is the largest difference between the two phase-error curves, one value a reference cycle, over the small-signal part of the settling, as a percentage of the starting error. Both curves are taken relative to the phase the transistor run settles to. The small-signal part starts at the first cycle in which the transistor run's error lies within 250 ps of that phase, so the large-signal start, where the held samples clip, is left out. The model's starting error is adjusted, by a few secant steps, until its first cycle's mean error equals the transistor run's, because each figure is a mean over a reference cycle. The cases in ``tests/test_model.py`` give the known answers: the model's own curve, and the same curve moved by a constant 40 ps, agree to under 0.5%; a 40 ps bump in five cycles of a 400 ps step gives 10% in either sign; a bump in the large-signal start is left out; a loop of half the gain gives more than 10%; and input that is too short, not finite or never leaves its settled phase fails.
