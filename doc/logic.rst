Logic
=====

The logic (``rtl/schram_logic.sv``, top ``schram_logic``) runs on refclk at 100 MHz and has an asynchronous active-low reset, released synchronously into the refclk domain. It brings the loop up, holds it in lock and reports through a small register block. The divider-cycle counter (``rtl/divider_counter.sv``) runs on divclk as a 6-bit binary counter with a Gray-coded copy, and the copy is read in refclk through two flops. A sample therefore holds either the old or the new count, and a count step of up to 7 a reference cycle is resolved, against 3.15 at the fastest divclk that the search can produce (315 MHz, the top band at ff_cold 1.25 times over at /6).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - refclk, rst_n
     - in
     - reference clock, asynchronous reset (active low)
   * - divclk
     - in
     - divider output, counted in its own domain
   * - bias_ready, whi, wlo, dcmp
     - in
     - bias ready, vctrl above vhi, vctrl below vlo, duty comparator (high when vx's high time is too long); each passes two flops. schram_core has no bias-ready output: bias_ready is driven by the integrating chip's power-on logic, high once en has been high for the bias start-up time (0.89 µs from the start of the supply ramp with en tied to the supply, at all three corners, bias bench of the CI run of commit f8cb688 on 2026-12-22, schematic) and no later than 2 µs after reset. Every lock time in this document assumes bias_ready 2 µs after reset, and lock follows bias_ready one for one, so a later rise can miss the specification's 20 µs from reset. Tied high, it starts the band search about 0.2 µs after reset (the sequence timing below, logic bench, model), which can be before the bias has settled.
   * - address[2:0], write_data[31:0], write_strobe, read_data[31:0]
     - in, out
     - synchronous single-port register interface; read_data is registered
   * - band[4:0], gtrim[4:0], dtrim[5:0], ptrim[4:0], itrim[4:0], ratio[1:0], park, ring_en
     - out
     - controls of the analog blocks, all registered

Sequence
--------

After reset the logic waits for bias_ready, enables the ring with vctrl parked low in the window (ptrim 10) and searches the band by binary steps. A higher band code gives a slower ring. Each step counts divider cycles against 64 reference cycles and keeps the trial bit when the count reaches 64. A step ends as soon as its verdict is certain: after k reference cycles the divclk rate lies between (count - 1)/k and (count + 1)/k, and one more count is allowed for a sample that resolved late, so a trial band far from the target is decided in 8 to 30 cycles. The search then ends on the slowest band whose count at ptrim 10 reaches 64, so the target lies in the lower part of that band's window. There the ring's slope is 1.29 to 1.42 times the chord across the window at every corner, against 0.4 to 0.9 times near vhi, so the gain trim works where the slope is steep and repeatable.

The window ends are counted next, 128 reference cycles with vctrl parked at vlo (ptrim 0) and then at vhi (ptrim 31). Each count is also accumulated with the weight j(128 - j) on the step seen in cycle j, which is the least-squares slope of the count over the window. The result is kept in units of 1/16 divider cycle (3/512 of the weighted sum), so the target sits at 2048. The first band must hold the target 20 units (1%) inside both ends, because an end that beats slowly against the reference is not resolved closer than that. Otherwise its neighbour is counted, once, and must enclose the target. On a relock, when the target lies more than 5/8 of the way up the span between the window ends, the faster neighbour is counted once instead, so that the loop again locks low in a window. A band whose ends and whose neighbour's ends miss the target sets cal_error (band), which is also the outcome when the search ends on band 0 or 31 and the target lies beyond it.

When the search ends on band 31 and its vlo count still lies above the target, itrim steps down at once by one code for every 41 units (2%) of the excess, rounded up, but not below code 1. The logic then waits 255 reference cycles, counts the high end and counts the low end again, so that the low end's count is centred 4.6 µs after the step, 2.2 time constants of the ring's fixed-current filter at ff_cold. A code moves the high end about a tenth as far as the low end, so the high end can be counted while the ramp is still under way. If the low end still lies above the target, the step is repeated from the new excess. Otherwise the sequence goes on from the two counts at that itrim. A count taken during the ramp lies between the old and the settled frequency, so it can only ask for more codes and never places the target outside the window. Band 31 lies 28% and 46% under 600 MHz at vlo at tt and ss_hot, so only a fast, cold die reaches this step, and there a code moves the ring by 3.0 to 3.8% at vlo. The 2% that the logic assumes is the tt figure, so such a die is covered in one round, and a die on which a code does less takes a second round. A round costs 3.9 µs more than a die that needs no step.

Band 0 whose vhi count lies below the target steps itrim up one code at a time, with a wait of 255 cycles before both ends are counted again, about 5.2 µs a code. A code up moves the low end about ten times as far as the high end, so several codes at once could lift the low end past the target. The search stops at itrim 1 and 30, the last codes that lock can hold, and a target still outside sets cal_error (band). The itrim found is kept through lock, where drift tracking starts from it, and through a relock. Under band override no step is taken.

The park code comes from a 32-entry copy of the ring's nominal tuning curve (the fraction of the end-to-end span at each ptrim, from the tuning bench at tt). The first code aims 64 units (3%) under the target and is counted once more for 128 cycles, because a count closer to the target beats too slowly against the reference to be resolved (a ring 0.22% fast read 1.1% fast). The final code lies on the nominal curve scaled through the low window end and that count, since over the lower part of the window each corner's curve is the tt curve scaled (about 1.07 times at ff_cold, 0.98 to 0.99 times at ss_hot). When the first code is 0, the low end's count serves and no extra count is taken.

The gain code is set once the final park code p is known. D128, the difference of the two window-end values, follows the chord of the tuning curve across the window, while the loop gain follows the slope where the loop locks, and the curve bows (its slope runs from about 1.3 times the chord at vlo to about 0.5 times at vhi). D128 is therefore scaled by the slope of the nominal curve at p, relative to its chord:

.. math::

   D_\mathrm{eff} = \left\lfloor \frac{D_{128} \cdot (\mathrm{curve}(p+1) - \mathrm{curve}(p-1)) \cdot 32 + 1024}{2048} \right\rfloor

At p = 0 and p = 31 the one-sided difference is taken twice. The chord is taken as 32 codes rather than 31: in the lower part of the window the tt curve's slope over its chord lies 1% above ss_hot's and 7% below ff_cold's, which put gtrim two codes high at ff_cold with 31, and 32 centres the three corners within about ±4%. gtrim is the number of entries of ``GTRIM_EDGE`` (``rtl/gtrim_table.svh``) at or above D_eff. The table and the rule are generated and checked by ``schram/gain.py``, which holds the same curve as the logic. A code of 0 or 31 sets cal_error (gain), and so does a vhi count that does not exceed the vlo count. Under gain override the written gtrim is kept.

Park is then released. After 136 reference cycles for acquisition, a 128-cycle window must count exactly 128, with up to three tries. From then on 128-cycle windows run back to back through the duty trim, and any window that does not count exactly 128 fails the attempt. The duty trim follows as a successive approximation on dtrim[5:0] from code 100000. Each step takes 16 comparator decisions, one a reference cycle, and clears the trial bit when 8 or more report a high time that is too long. Every step after a code change waits 53 reference cycles, so that the first decision counted was taken 0.5 µs after dtrim changed (three of the cycles go to the dtrim register and the synchroniser). The duty sensor and the buffer's input bias settle within 0.5 µs at every corner (bench duty_step), and the plant's comparator uses the same figure (``schram.plant.DUTY_SETTLE``). A relock waits as long before its first decision, because dtrim still holds the code of the last trim. The last decision dithers dtrim between the result and the next code on alternate reference cycles, so that the held samples carry the half-code point, and rounds up when that point is still short. A final code of 0 or 63 sets cal_error (duty). Lock is declared after one exact window begun after the trim's last code change, so at least three exact windows are counted across the trim.

.. list-table:: Sequence timing at the typical corner, /8 (logic bench, model)
   :header-rows: 1

   * - Step
     - Reference cycles
     - Time (µs)
   * - bias_ready synchronised, ring start
     - 20
     - 0.20
   * - band search at ptrim 10, five steps ended early
     - about 120 to 350
     - 1.2 to 3.5
   * - window ends, two counts of 128
     - 278
     - 2.78
   * - first park code, refine count, gain code, final park code, park settling
     - 167
     - 1.67
   * - acquisition and exact window
     - 267
     - 2.67
   * - duty trim, seven decisions and six settlings
     - 445
     - 4.45
   * - one window after the trim
     - 130
     - 1.30
   * - itrim steps, only on a die whose end band misses the target
     - 391 a round down, about 520 a code up
     - 3.91, about 5.2

In the logic bench (``signoff sim`` at tt on 2026-12-20, RTL around the acquisition model and the tuning table), lock came 15.4 to 19.3 µs after reset in the calibration cases that need no itrim step (17.27 µs at tt /8; 17.46 µs with the 53-cycle duty wait, logic bench of 2026-12-21), with bias_ready at 2 µs, against the limit of 20 µs. An ff_cold die whose band 31 runs 3% above 600 MHz at vlo steps itrim to 14 in one round and locks after 18.03 µs (``signoff sim``, 2026-12-21), 18.22 µs with the 53-cycle duty wait. The model bench prints the same figure at each corner from the RTL closed around its own block runs (row lock_time).

Tracking and relock
-------------------

The band is held while lock is set. Each 128-cycle window in lock must count exactly 128. When whi or wlo has reported during a window and the other has not, itrim steps by one code towards bringing vctrl back (up for whi). A step down for wlo is followed by four windows without a step, because at vlo a code moves the ring by up to 3.8% and one step already takes the loop's phase error to an estimated 240 to 270 ps at ff_cold. A step up for whi may follow in the next window while whi persists, because above vhi a code moves the ring by about 0.22%. With a step every window and every earlier ramp still running, the linear model estimates 42 to 44 ps of phase error at the lock point's loop gain and 126 to 131 ps at a third of it, against the detector's 250 ps linear range. An itrim step onto 0 or 31 is a loss of lock, and itrim returns to 16.

A window with a wrong count clears lock, counts a loss-of-lock event and sets the sticky flag. The first failure relocks on the stored band and itrim: the window ends, gain code, park code, acquisition and duty trim are all redone, and the neighbour may be taken. A second failure, or a relock whose band and neighbour both miss the target, reruns the search, and a third sets cal_error (relock). An acquisition that finds no exact window counts as a failure in the same way. Reaching lock clears the failure count. A write to ratio, or of restart, starts the sequence again from the bias wait with itrim at 16, without counting a loss.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits (reset value)
   * - 0
     - CTRL
     - [0] enable (1), [2:1] ratio (10: /8; 00 /6, 01 /7), [3] restart (write 1), [4] track enable (1), [5] band override (0), [6] gain override (0), [7] duty override (0)
   * - 1
     - STATUS
     - [0] locked, [1] cal_error, [2] band error, [3] gain error, [4] duty error, [5] relock error, [6] bias_ready, [7] lol sticky (write 1 to clear), [12:8] state (all 0)
   * - 2
     - BAND
     - [4:0] band (16), [12:8] gtrim (16), [20:16] ptrim (16), [28:24] itrim (16)
   * - 3
     - DTRIM
     - [5:0] dtrim (100000)
   * - 4
     - LOLCNT
     - [7:0] loss-of-lock count, [15:8] lock count, each saturating at 255 (0); a write clears both

Under band override, a write to BAND sets band, ptrim and itrim, the search and the enclosure test are skipped and the written ptrim is parked. Under gain override it sets gtrim, and under duty override a write to DTRIM sets dtrim and the trim is skipped.

Verification
------------

``python3 -m schram.logicbench`` builds the RTL in Icarus and runs two cocotb modules in ``tests/logic``. The reset test drives every input to a known level and counts x and z bits on the outputs, first in reset with no clock and again 20 cycles after release. The case module closes the RTL around ``schram.plant``, fed from ``benches/tuning_table.csv``, which ``schram/tuning_table.py`` writes from the tuning bench's logs at tt, ss_hot and ff_cold. The plant takes each band's frequencies at the two window ends and the normalised curve of the band that the tuning bench follows through the window, an itrim step that moves the ring by a fraction of its frequency falling geometrically from 2% at vlo (3.4% at ff_cold, 1.15% at ss_hot) to 0.22% at vhi, reaching the ring with a 2 µs time constant (2.08 µs in the ff_cold itrim cases), a vx duty of 46.5 to 53.2% over dtrim plus an offset a case, a duty comparator on the mean of two cycles as they stood 0.5 µs earlier, and a loop that acquires in 1.3 µs from within 1% and holds vctrl between 0.3 and 1.5 V.

Icarus 13 reads no array parameter, so the bench gives Icarus the values of ``GTRIM_EDGE`` as an array set at time 0. Verilator and Yosys read the file as written.

The bench counts 3 failed checks in 1 of its 27 cases (``signoff sim`` on 2026-12-21). ``relock_after_drift`` loses lock during its drift of -14% at tt, before the kick, because itrim 30 still leaves vctrl above vhi and the step onto 31 is a loss of lock. The miss is listed in ``signoff/pending``.

A higher dtrim gives a longer high time of vx: 46.9% at code 0, 50.06% at 100000 and 52.88% at 111111 (schematic at tt, from a development run of the buffer with its bias and the loop bench's crystal, not one of the benches).
