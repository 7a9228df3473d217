Logic
=====

The logic is not built yet. This page holds the rules that it must follow, so that the design it starts from already carries the fixes of the design review.

Sequence
--------

The logic runs on refclk, which exists as soon as the enable pin starts the bias and the reference buffer, and has an asynchronous reset. After reset it waits for the bias-ready flag, enables the ring with vctrl parked at mid-window, and searches the band by binary steps, counting divider cycles against 64 reference cycles at each step. It then counts 128 reference cycles with vctrl parked at each end of the window. The two counts set gtrim, confirm that the target lies inside the band (otherwise the neighbouring band is taken), and set ptrim so that vpark lands within 1% of the target frequency. Park is then released. After a window whose count is exact, the duty cycle is trimmed by successive approximation (16 comparator decisions a step, 0.5 µs of settling between steps), and lock is declared after two more exact 128-cycle windows.

A search that cannot bring the count within ±2 at any band, a gain trim at either end of its range, or a duty trim at a rail sets cal_error and never sets lock. A write to ratio restarts the sequence.

Tracking
--------

The band is held while lock is set. A band step moves the ring by about 3% near 800 MHz, which the loop cannot follow: the Gm stage gives at most about 1.26 µA, which corrects 4 MHz at once through the 20 kΩ resistor and needs at least 1.9 µs to move vctrl the 150 mV into 16 pF, so the detector slips cycles and the count window clears lock (design review, case S1).

Drift of temperature and supply after calibration is absorbed instead by a slow coarse control that the loop can follow: when a window comparator reports vctrl past vhi or vlo, the logic ramps the ring's fixed tail current by one small step over tens of microseconds. That control and a transistor run of one such correction come with the logic.

A window with a wrong count clears lock, counts a loss-of-lock event and re-acquires on the stored band. A second failure reruns the search, and a third sets cal_error.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Register
     - Fields
   * - CTRL
     - enable, ratio[1:0], restart, track enable, band override, gain override, duty override
   * - STATUS
     - locked, cal_error (band, gain, duty, relock), bias_ready, state, lol sticky
   * - BAND
     - band[4:0], gtrim[2:0], ptrim[3:0] (read back, or written under override)
   * - DTRIM
     - dtrim[4:0] (read back, or written under override)
   * - LOLCNT
     - loss-of-lock count, saturating at 255

The duty trim's polarity follows the reference buffer: a higher dtrim code gives a longer high time of vx (46.5% at code 0, 50.2% at 10000 and 53.2% at 11111, schematic at tt, from a development run of the buffer alone that is not one of the benches).
