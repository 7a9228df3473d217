duty sensor through the first duty-trim step, /7 at 700 MHz
.include ../circuits/divider.spice
.include ../circuits/duty_sensor.spice
.include refbuf_blocks.inc

.control
set num_threads=1
save v(vx) v(xdet.gate1) v(xdet.c1) v(xdet.c2) v(v3) v(v4) v(phi2) v(phi2b) v(dcmp) v(vmid) v(xdiv.xcell1.a) v(xdiv.xcell1.outb) v(xdiv.xcell1.e1b) v(xdiv.xcell1.s) v(xdiv.xcell2.a) v(xdiv.xcell2.outb) v(xdiv.xcell2.e1b) v(xdiv.xcell2.s) v(xdiv.xcell3.a) v(xdiv.xcell3.outb) v(xdiv.xcell3.e1b) v(xdiv.xcell3.s) v(xdiv.w1) v(xdiv.w2) v(xdiv.w3) v(xdiv.late8b)

let vd = @vsup[dc]
let vh = vd/2
let period = 10n
let xtal = 2n
let runs = 0
let pass = 0
let placed = 0
let lost = 0
let known = 0
let diff = 0
let diff_before = 0
let xtal_before = 0
let dx = 0
let gain = 0
let gain_try = 0
let slope_ramp = 1.73m/1p
let rail = 0.2
let clock = 0
let level = 0
let before_a = 0
let before_b = 0
let step_at = 300n
let settle_wait = 0.5u
let stop_time = step_at + 0.8u
let to_code = 0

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

* the step at 0.3 us, once the buffer's start has settled, to the code that the first decision
* at 100000 asks for: 010000 when the held mean sits above vmid, else 110000
* the logic waits 0.5 us after a code step and then takes 16 decisions, one a reference cycle.
* Each is read 5 ns after phi2 rises, with the held mean 100 ps before that edge. The settled
* level and decision come from the last 8 cycles, 0.72 to 0.8 us after the step.
let to_code = 48
if (sample_a + sample_b)/2 > vh
  let to_code = 16
end
reset
if to_code = 16
  alter @vd5[pulse] = [ $&vd 0 $&step_at 100p 100p 1 2 ]
end
alter @vd4[pulse] = [ 0 $&vd $&step_at 100p 100p 1 2 ]
set stop_time = "$&stop_time"
delete all
save v(v3) v(v4) v(phi2) v(dcmp) v(vmid)
tran 10p $stop_time 0 20p
let runs = runs + 1
echo "step from 32 to code $&to_code at 0.3 us, run $&runs"

let from = stop_time - 8*period - 1n
meas tran edge when v(phi2)=vh rise=1 td=$&from
let settled_sum = 0
let settled_highs = 0
let j = 0
while j < 8
  let at = edge + j*period - 100p
  meas tran held3 find v(v3) at=$&at
  meas tran held4 find v(v4) at=$&at
  meas tran mid find v(vmid) at=$&at
  let settled_sum = settled_sum + (held3 + held4)/2 - mid
  let at = edge + j*period + 5n
  meas tran level find v(dcmp) at=$&at
  if level > vh
    let settled_highs = settled_highs + 1
  end
  let j = j + 1
end
let settled = settled_sum/8
let settled_high = 0
if settled_highs > 4
  let settled_high = 1
end

let before = step_at - 8*period
meas tran edge when v(phi2)=vh rise=1 td=$&before
meas tran held3 find v(v3) at=$&edge
meas tran held4 find v(v4) at=$&edge
meas tran mid find v(vmid) at=$&edge
let step_mv = (settled - ((held3 + held4)/2 - mid))*1e3

let from = step_at + settle_wait
meas tran edge when v(phi2)=vh rise=1 td=$&from
let wrong_decisions = 0
let residual_mv = 0
let j = 0
while j < 16
  let at = edge + j*period - 100p
  meas tran held3 find v(v3) at=$&at
  meas tran held4 find v(v4) at=$&at
  meas tran mid find v(vmid) at=$&at
  let error_mv = ((held3 + held4)/2 - mid - settled)*1e3
  if abs(error_mv) > abs(residual_mv)
    let residual_mv = error_mv
  end
  let at = edge + j*period + 5n
  meas tran level find v(dcmp) at=$&at
  if (level > vh) ne settled_high
    let wrong_decisions = wrong_decisions + 1
  end
  let j = j + 1
end
let settled_mv = settled*1e3
print to_code step_mv settled_mv settled_high residual_mv wrong_decisions
.endc
.end
