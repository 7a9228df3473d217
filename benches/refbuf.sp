reference buffer duty after the trim search on the duty comparator, /7 at 700 MHz
.include ../circuits/divider.spice
.include ../circuits/duty_sensor.spice
.include refbuf_blocks.inc

.control
set num_threads=1
save v(vx) v(xdet.gate1) v(xdet.gate2) v(xdet.c1) v(xdet.c2) v(phi2) v(phi2b) v(dcmp) v(vmid) v(xdiv.xcell1.a) v(xdiv.xcell1.outb) v(xdiv.xcell1.e1b) v(xdiv.xcell1.s) v(xdiv.xcell2.a) v(xdiv.xcell2.outb) v(xdiv.xcell2.e1b) v(xdiv.xcell2.s) v(xdiv.xcell3.a) v(xdiv.xcell3.outb) v(xdiv.xcell3.e1b) v(xdiv.xcell3.s) v(xdiv.w1) v(xdiv.w2) v(xdiv.w3) v(xdiv.late8b)

* every vector that lives across runs is made here, before the first analysis
let vd = @vsup[dc]
let vh = vd/2
let period = 10n
let xtal = 2n
let runs = 0
let code = 0
let test = 32
let now = 32
let step = 0
let count = 0
let k = 0
let decided = 0
let tested = vector(7)*0
let highs = vector(7)*0
let taken = vector(7)*0
let before_a = 0
let before_b = 0
let best_xtal = 0
let best_diff = 1
let sum_a = 0
let sum_b = 0
let slope_ramp = 1.73m/1p
let clock = 0
let pass = 0
let placed = 0
let lost = 0
let hold_offset = 0
let moves = 0
let rail = 0.2
let spread_limit = 30m
let action = 0
let failed = 0
let known = 0
let diff = 0
let diff_before = 0
let xtal_before = 0
let dx = 0
let gain = 0
let gain_try = 0
let first = 0
let at = 0
let stop_at = 0
let limit = 0
let held_a = 0
let held_b = 0
let j = 0
let s = 0
let value = 0
let bit_level = 0
let level = 0
let other = 32
let half = 0
let count_first = 0
let level_now = 0
let level_other = 0
let dither_at = 0
let dither_width = period - 100p
let dither_period = 2*period

* placement in lock, where the loop makes the two held samples equal: the rising-edge hold
* first moved onto vx's rising mid-supply crossing, then the crystal moved by the samples'
* difference over its measured slope until they agree within 2 mV
* the hold is taken after 20 ns, because the retimer can give a gate1 edge from its operating
* point before the ring clocks start
while (pass < 8) & (placed = 0)
  tran 10p 36n 0 20p
  let runs = runs + 1
  if pass = 0
    let level = v(xdiv.xcell1.a)[0]
    set level = "$&level"
    alterparam s_c1_a = $level
    let level = v(xdiv.xcell1.outb)[0]
    set level = "$&level"
    alterparam s_c1_outb = $level
    let level = v(xdiv.xcell1.e1b)[0]
    set level = "$&level"
    alterparam s_c1_e1b = $level
    let level = v(xdiv.xcell1.s)[0]
    set level = "$&level"
    alterparam s_c1_s = $level
    let level = v(xdiv.xcell2.a)[0]
    set level = "$&level"
    alterparam s_c2_a = $level
    let level = v(xdiv.xcell2.outb)[0]
    set level = "$&level"
    alterparam s_c2_outb = $level
    let level = v(xdiv.xcell2.e1b)[0]
    set level = "$&level"
    alterparam s_c2_e1b = $level
    let level = v(xdiv.xcell2.s)[0]
    set level = "$&level"
    alterparam s_c2_s = $level
    let level = v(xdiv.xcell3.a)[0]
    set level = "$&level"
    alterparam s_c3_a = $level
    let level = v(xdiv.xcell3.outb)[0]
    set level = "$&level"
    alterparam s_c3_outb = $level
    let level = v(xdiv.xcell3.e1b)[0]
    set level = "$&level"
    alterparam s_c3_e1b = $level
    let level = v(xdiv.xcell3.s)[0]
    set level = "$&level"
    alterparam s_c3_s = $level
    let level = v(xdiv.w1)[0]
    set level = "$&level"
    alterparam s_w1 = $level
    let level = v(xdiv.w2)[0]
    set level = "$&level"
    alterparam s_w2 = $level
    let level = v(xdiv.w3)[0]
    set level = "$&level"
    alterparam s_w3 = $level
    let level = v(xdiv.late8b)[0]
    set level = "$&level"
    alterparam s_late8b = $level
    alterparam hold_state = 1
  end
  meas tran hold_at when v(xdet.gate1)=vh fall=1 td=20n
  meas tran clock_at when v(phi2)=vh rise=1 td=hold_at
  meas tran clock_b when v(phi2b)=vh rise=1 td=hold_at
  let before_a = clock_at - 100p
  let before_b = clock_b - 100p
  meas tran sample_a find v(xdet.c1) at=$&before_a
  meas tran sample_b find v(xdet.c2) at=$&before_b
  let clock = clock_at - period*floor(clock_at/period)
  let lost = (sample_a lt rail) | (sample_b lt rail) | (sample_a gt vd - rail) | (sample_b gt vd - rail)
  if (pass = 0) | (lost > 0)
    let from = hold_at - 5n
    meas tran cross_at when v(vx)=vh rise=1 td=$&from
    let xtal = xtal + hold_at - cross_at
    let known = 0
  else
    let diff = sample_a - sample_b
    if abs(diff) < 2m
      let placed = 1
    else
      let gain = -2*slope_ramp
      if known = 1
        let dx = xtal - xtal_before
        let dx = dx - period*floor(dx/period + 0.5)
        if abs(dx) > 0.1p
          let gain_try = (diff - diff_before)/dx
          if (gain_try < -slope_ramp/2) & (gain_try > -8*slope_ramp)
            let gain = gain_try
          end
        end
      end
      let diff_before = diff
      let xtal_before = xtal
      let known = 1
      let xtal = xtal - diff/gain
    end
  end
  let spread_mv = (sample_a - sample_b)*1e3
  echo "placement run $&pass spread $&spread_mv mV"
  let xtal = xtal - period*floor(xtal/period)
  set xtal = "$&xtal"
  alterparam xtal_delay = $xtal
  reset
  let pass = pass + 1
end
let spread_mv = (sample_a - sample_b)*1e3
echo "placement spread $&spread_mv mV after $&pass runs"
let from = hold_at - 5n
meas tran cross_at when v(vx)=vh rise=1 td=$&from
let hold_offset = hold_at - cross_at
let dither_at = clock + 3n

* the search: every step runs from the operating point of its code until the majority of its
* 16 decisions is settled. The restart hides the settling between steps, which bench duty_step
* measures on its own; the sensor itself holds no state beyond a few nanoseconds.
* the rounding step alternates the two codes every reference cycle, as the logic does. The
* buffer's input bias needs tens of nanoseconds to follow a code, so the step runs twice, from
* the lower and from the upper code's operating point, and its 16 decisions are the first 8 of
* each run.
* a step whose held samples sit more than 30 mV apart, or within 0.2 V of a rail, is run again
* with the crystal moved (from the hold's offset to vx's crossing at the null when the samples
* are at a rail), at most four times a step
while step < 7
  let now = test
  let other = test
  if step = 6
    let now = code + half
    let other = code + 1 - half
  end
  reset
  let level_now = vd*(floor(now/32) - 2*floor(now/64))
  let level_other = vd*(floor(other/32) - 2*floor(other/64))
  alter @vd5[pulse] = [ $&level_now $&level_other $&dither_at 100p 100p $&dither_width $&dither_period ]
  let level_now = vd*(floor(now/16) - 2*floor(now/32))
  let level_other = vd*(floor(other/16) - 2*floor(other/32))
  alter @vd4[pulse] = [ $&level_now $&level_other $&dither_at 100p 100p $&dither_width $&dither_period ]
  let level_now = vd*(floor(now/8) - 2*floor(now/16))
  let level_other = vd*(floor(other/8) - 2*floor(other/16))
  alter @vd3[pulse] = [ $&level_now $&level_other $&dither_at 100p 100p $&dither_width $&dither_period ]
  let level_now = vd*(floor(now/4) - 2*floor(now/8))
  let level_other = vd*(floor(other/4) - 2*floor(other/8))
  alter @vd2[pulse] = [ $&level_now $&level_other $&dither_at 100p 100p $&dither_width $&dither_period ]
  let level_now = vd*(floor(now/2) - 2*floor(now/4))
  let level_other = vd*(floor(other/2) - 2*floor(other/4))
  alter @vd1[pulse] = [ $&level_now $&level_other $&dither_at 100p 100p $&dither_width $&dither_period ]
  let level_now = vd*(floor(now/1) - 2*floor(now/2))
  let level_other = vd*(floor(other/1) - 2*floor(other/2))
  alter @vd0[pulse] = [ $&level_now $&level_other $&dither_at 100p 100p $&dither_width $&dither_period ]

  let first = clock + period + 5n
  let stop_at = first + 7*period + 1n
  let limit = first + 16*period
  set stop_at = "$&stop_at"
  set limit = "$&limit"
  delete all
  stop when time > $stop_at
  tran 10p $limit 0 20p
  let runs = runs + 1
  let count = 0
  let k = 0
  let decided = 0
  while decided = 0
    let at = first + k*period
    meas tran level find v(dcmp) at=$&at
    if level > vh
      let count = count + 1
    end
    let k = k + 1
    if step = 6
      if k >= 8
        let decided = 1
      end
    else
      if (count >= 8) | (k - count >= 9)
        let decided = 1
      end
    end
    if decided = 0
      if k >= 8
        let stop_at = first + k*period + 1n
        set stop_at = "$&stop_at"
        delete all
        stop when time > $stop_at
        resume
      end
    end
  end

* held samples just before their transfers, over four cycles
  let held_a = 0
  let held_b = 0
  let j = k - 5
  while j < k - 1
    let at = first + j*period - 7n
    meas tran phi2_at when v(phi2)=vh rise=1 td=$&at
    meas tran phi2b_at when v(phi2b)=vh rise=1 td=$&at
    let before_a = phi2_at - 100p
    let before_b = phi2b_at - 100p
    meas tran sample_a find v(xdet.c1) at=$&before_a
    meas tran sample_b find v(xdet.c2) at=$&before_b
    let held_a = held_a + sample_a/4
    let held_b = held_b + sample_b/4
    let j = j + 1
  end
  meas tran vmid_at find v(vmid) at=$&at
  echo "run $&runs step $&step code $&now highs $&count of $&k held $&held_a $&held_b vmid $&vmid_at"

* the loop keeps the held samples equal as the duty moves, so the crystal follows too
  let lost = (held_a lt rail) | (held_b lt rail) | (held_a gt vd - rail) | (held_b gt vd - rail)
  if lost > 0
    let at = first + (k - 2)*period - 7n
    meas tran hold_at when v(xdet.gate1)=vh fall=1 td=$&at
    let from = hold_at - 5n
    meas tran cross_at when v(vx)=vh rise=1 td=$&from
    let xtal = xtal + hold_at - cross_at - hold_offset
  else
    let xtal = xtal + (held_a - held_b)/(2*slope_ramp)
  end
  let xtal = xtal - period*floor(xtal/period)
  set xtal = "$&xtal"
  alterparam xtal_delay = $xtal
  let action = 0
  if ((lost > 0) | (abs(held_a - held_b) > spread_limit)) & (moves < 4)
    let action = 1
    let moves = moves + 1
  end
  if (action = 0) & (step = 6) & (half = 0)
    let count_first = count
    let half = 1
    let moves = 0
    let action = 3
  end
  if action = 0
    if lost > 0
      let failed = 1
    end
    if step = 6
      let count = count + count_first
      let k = 16
    end
    let moves = 0
    let tested[step] = now
    let highs[step] = count
    let taken[step] = k
    if step < 6
      if count < 8
        let code = now
      end
    else
      if count < 8
        let code = code + 1
      end
    end
    let step = step + 1
    if step < 6
      let test = code + 2^(5 - step)
    end
    if step = 6
      if code = 63
        let step = 7
      end
    end

  end
end

let dtrim_code = code
echo "dtrim_code = $&dtrim_code"
let s = 0
while s < 7
  let value = tested[s]
  let count = highs[s]
  let k = taken[s]
  echo "step $&s tested $&value highs $&count of $&k"
  let s = s + 1
end

* duty of vx at the chosen code, from runs of its own with the holds placed again, because
* vx's duty moves by about 0.01% for each picosecond that the holds sit off the null
* the placement reads the mean of five held pairs from 50 ns, as the loop averages them, because
* single pairs scattered by up to 15 mV from cycle to cycle in tt sample 4, whose six runs then
* never came within 2 mV (design notes). Where none does, the run of the smallest mean
* difference is made again to its end, and its spread is printed.
* a placed run goes on to 300 ns and the duty is read from 200 ns, because the buffer's input
* bias settles after the crystal starts and vx's duty rose by 0.24% over the first 0.5 us
* (ff_cold, sample 4, code 50)
let placed = 0
let pass = 0
let known = 0
while (pass < 6) & (placed = 0)
  reset
  let bit_level = vd*(floor(code/32) - 2*floor(code/64))
  set level5 = "$&bit_level"
  let bit_level = vd*(floor(code/16) - 2*floor(code/32))
  set level4 = "$&bit_level"
  let bit_level = vd*(floor(code/8) - 2*floor(code/16))
  set level3 = "$&bit_level"
  let bit_level = vd*(floor(code/4) - 2*floor(code/8))
  set level2 = "$&bit_level"
  let bit_level = vd*(floor(code/2) - 2*floor(code/4))
  set level1 = "$&bit_level"
  let bit_level = vd*(floor(code/1) - 2*floor(code/2))
  set level0 = "$&bit_level"
  alter @vd5[pulse] = [ $level5 $level5 0 100p 100p 1 2 ]
  alter @vd4[pulse] = [ $level4 $level4 0 100p 100p 1 2 ]
  alter @vd3[pulse] = [ $level3 $level3 0 100p 100p 1 2 ]
  alter @vd2[pulse] = [ $level2 $level2 0 100p 100p 1 2 ]
  alter @vd1[pulse] = [ $level1 $level1 0 100p 100p 1 2 ]
  alter @vd0[pulse] = [ $level0 $level0 0 100p 100p 1 2 ]
  delete all
  stop when time > 110n
  tran 10p 300n 0 20p
  let runs = runs + 1
  let sum_a = 0
  let sum_b = 0
  let from = 50n
  let j = 0
  while j < 5
    meas tran hold_at when v(xdet.gate1)=vh fall=1 td=$&from
    meas tran clock_at when v(phi2)=vh rise=1 td=hold_at
    meas tran clock_b when v(phi2b)=vh rise=1 td=hold_at
    let before_a = clock_at - 100p
    let before_b = clock_b - 100p
    meas tran one_a find v(xdet.c1) at=$&before_a
    meas tran one_b find v(xdet.c2) at=$&before_b
    let sum_a = sum_a + one_a
    let sum_b = sum_b + one_b
    let from = hold_at + 5n
    let j = j + 1
  end
  let sample_a = sum_a/5
  let sample_b = sum_b/5
  meas tran hold_at when v(xdet.gate1)=vh fall=1 td=50n
  let lost = (sample_a lt rail) | (sample_b lt rail) | (sample_a gt vd - rail) | (sample_b gt vd - rail)
  if lost > 0
    let from = hold_at - 5n
    meas tran cross_at when v(vx)=vh rise=1 td=$&from
    let xtal = xtal + hold_at - cross_at - hold_offset
    let known = 0
  else
    let diff = sample_a - sample_b
    if abs(diff) < abs(best_diff)
      let best_diff = diff
      let best_xtal = xtal
    end
    if abs(diff) < 2m
      let placed = 1
      delete all
      resume
    else
      let gain = -2*slope_ramp
      if known = 1
        let dx = xtal - xtal_before
        let dx = dx - period*floor(dx/period + 0.5)
        if abs(dx) > 0.1p
          let gain_try = (diff - diff_before)/dx
          if (gain_try < -slope_ramp/2) & (gain_try > -8*slope_ramp)
            let gain = gain_try
          end
        end
      end
      let diff_before = diff
      let xtal_before = xtal
      let known = 1
      let xtal = xtal - diff/gain
    end
  end
  let xtal = xtal - period*floor(xtal/period)
  set xtal = "$&xtal"
  alterparam xtal_delay = $xtal
  let pass = pass + 1
end
if (placed = 0) & (abs(best_diff) < 30m)
  let xtal = best_xtal
  set xtal = "$&xtal"
  alterparam xtal_delay = $xtal
  reset
* reset restores the netlist's code sources, so the chosen code is set again
  alter @vd5[pulse] = [ $level5 $level5 0 100p 100p 1 2 ]
  alter @vd4[pulse] = [ $level4 $level4 0 100p 100p 1 2 ]
  alter @vd3[pulse] = [ $level3 $level3 0 100p 100p 1 2 ]
  alter @vd2[pulse] = [ $level2 $level2 0 100p 100p 1 2 ]
  alter @vd1[pulse] = [ $level1 $level1 0 100p 100p 1 2 ]
  alter @vd0[pulse] = [ $level0 $level0 0 100p 100p 1 2 ]
  delete all
  tran 10p 300n 0 20p
  let runs = runs + 1
  let placed = 2
  let sample_a = best_diff
  let sample_b = 0
  echo "no run came within 2 mV; the run of the smallest mean spread is made again"
end
let spread_mv = (sample_a - sample_b)*1e3
echo "final spread $&spread_mv mV after $&pass runs"

* hold-instant spacing at the switches, less half a period, over five cycles of the duty read
let spacing_sum = 0
let from = 200n
let j = 0
while j < 5
  meas tran rise_hold when v(xdet.gate1)=vh fall=1 td=$&from
  meas tran fall_hold when v(xdet.gate2)=vh fall=1 td=rise_hold
  let spacing_sum = spacing_sum + fall_hold - rise_hold - period/2
  let from = rise_hold + 5n
  let j = j + 1
end
let spacing_ps = spacing_sum/5*1e12
echo "spacing_ps = $&spacing_ps"

* a search step or a final run whose holds never reached vx's edges writes no waveform, so
* the duty script fails
if (placed > 0) & (failed = 0)
  write refbuf_vx.raw v(vx)
else
  echo "the holds did not reach the null at code $&code"
end
.endc
.end
