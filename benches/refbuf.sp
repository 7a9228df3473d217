reference buffer duty after the trim search on the duty comparator, /7 at 700 MHz
.include ../circuits/divider.spice

.subckt bench_inverter in out vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends bench_inverter

* crystal delay and comparator rc start, both set by the control section
.param xtal_delay=2n
.param v3_start=0.9
.param v4_start=0.9

vsup vdd 0 {vdd}
vcode vcode 0 {vdd}

* crystal: 100 MHz sine clipped to 0.8 Vpp, through 50 ohm
vsine sine 0 sin(0 0.6 100meg {xtal_delay} 0)
bclip clip 0 v = 0.4*tanh(v(sine)/0.4)
rsource clip xin 50

* ring clocks at 700 MHz, complementary sources through inverters
* they start a reference period late, so no hold sees the buffer's first edge from its operating point
vckp ckp 0 pulse(0 {vdd} 10.8n 40p 40p 0.674286n 1.428571n)
vckn ckn 0 pulse({vdd} 0 10.8n 40p 40p 0.674286n 1.428571n)
rckp ckp ckpin 50
rckn ckn cknin 50
xckp ckpin ckb vdd 0 bench_inverter
xckn cknin ck vdd 0 bench_inverter

* logic outputs through their output resistance: enable, /7, ptrim 10000, itrim 10000
ren vcode en 1k
rratio1 ratio1 0 1k
rratio0 vcode ratio0 1k
rp4 vcode ptrim4 1k
rp3 ptrim3 0 1k
rp2 ptrim2 0 1k
rp1 ptrim1 0 1k
rp0 ptrim0 0 1k
ri4 vcode itrim4 1k
ri3 itrim3 0 1k
ri2 itrim2 0 1k
ri1 itrim1 0 1k
ri0 itrim0 0 1k

* dtrim from the search, reset code 100000
vd5 d5 0 pulse({vdd} {vdd} 0 100p 100p 1 2)
vd4 d4 0 pulse(0 0 0 100p 100p 1 2)
vd3 d3 0 pulse(0 0 0 100p 100p 1 2)
vd2 d2 0 pulse(0 0 0 100p 100p 1 2)
vd1 d1 0 pulse(0 0 0 100p 100p 1 2)
vd0 d0 0 pulse(0 0 0 100p 100p 1 2)
rd5 d5 dtrim5 1k
rd4 d4 dtrim4 1k
rd3 d3 dtrim3 1k
rd2 d2 dtrim2 1k
rd1 d1 dtrim1 1k
rd0 d0 dtrim0 1k

* blocks as connected in the core
xbias en ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 itrim4 itrim3 itrim2 itrim1 itrim0 ib_ref ib_gm ib_ring ib_cmp vmid vhi vlo vpark vdd 0 bias
xref xin en dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 vx refclk ib_ref vdd 0 refbuf
xdiv ck ckb ratio1 ratio0 div early odd divclk vdd 0 divider
xdet vx div ck ckb odd phi2 phi2b phi1 early_out v3 v4 vdd 0 detector
xnov phi1 early_out phi2 phi2b vdd 0 nonoverlap

* duty sensor with its rc, as in the core
xrd3 v3 v3s 0 sky130_fd_pr__res_high_po w=0.35 l=2150
xrd4 v4 v4s 0 sky130_fd_pr__res_high_po w=0.35 l=2150
xcd3 v3s 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd4 v4s 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcmpd v3s v4s vmid vmid phi2 dcmp vdd 0 comparator

* next stages: gm input pair on v3 and v4, bias consumers, logic and window comparator clocks
cgm3 v3 0 23f
cgm4 v4 0 23f
xd_ring ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd_gm ib_gm ib_gm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_cmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cl_refclk refclk 0 32f
cl_divclk divclk 0 10f
cl_dcmp dcmp 0 5f
cg_hi vhi 0 5f
cg_lo vlo 0 5f

* wires between blocks, as in the core
cw_vx vx 0 15f
cw_ck ck 0 20f
cw_ckb ckb 0 20f
cw_div div 0 10f
cw_early early 0 5f
cw_phi1 phi1 0 10f
cw_early_out early_out 0 8f
cw_v3 v3 0 5f
cw_v4 v4 0 5f
cw_refclk refclk 0 20f
cw_vpark vpark 0 20f

.ic v(v3s)={v3_start} v(v4s)={v4_start}

.control
set num_threads=1
save v(vx) v(xdet.gate1) v(xdet.c1) v(xdet.c2) v(phi2) v(phi2b) v(dcmp) v(vmid)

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
let run_of = vector(64)*0
let held3 = vector(64)*0
let held4 = vector(64)*0
let tested = vector(7)*0
let highs = vector(7)*0
let taken = vector(7)*0
let preset3 = vh
let preset4 = vh
let before_a = 0
let before_b = 0
let slope = 8.6m
let slope_ramp = 1.73m/1p
let clock = 0
let redo = 0
let error = 0
let margin = 0
let near = 32
let pass = 0
let first = 0
let at = 0
let stop_at = 0
let limit = 0
let held_a = 0
let held_b = 0
let j = 0
let c = 0
let s = 0
let value = 0
let final_run = 0
let bit_level = 0

* placement in lock, where the loop makes the two held samples equal: first the rising-edge
* hold on vx's rising mid-supply crossing, then twice the crystal moved by the samples'
* difference over twice the slope, and again after every step of the search
while pass < 3
  tran 10p 24n 0 20p
  let runs = runs + 1
  meas tran hold_at when v(xdet.gate1)=vh fall=1
  meas tran clock_at when v(phi2)=vh rise=1 td=hold_at
  meas tran clock_b when v(phi2b)=vh rise=1 td=hold_at
  let before_a = clock_at - 100p
  let before_b = clock_b - 100p
  meas tran sample_a find v(xdet.c1) at=$&before_a
  meas tran sample_b find v(xdet.c2) at=$&before_b
  let clock = clock_at - period*floor(clock_at/period)
  let preset3 = (sample_a + sample_b)/2
  let preset4 = preset3
  if pass = 0
    let from = hold_at - 5n
    meas tran cross_at when v(vx)=vh rise=1 td=from
    let xtal = xtal + hold_at - cross_at
  else
    let xtal = xtal + (sample_a - sample_b)/(2*slope_ramp)
  end
  let xtal = xtal - period*floor(xtal/period)
  set xtal = "$&xtal"
  alterparam xtal_delay = $xtal
  reset
  let pass = pass + 1
end
let spread_mv = (sample_a - sample_b)*1e3
echo "placement spread $&spread_mv mV"

* the search: every step runs from the operating point of its code, with the duty sensor's
* rc started at the held samples' level, until the majority of its 16 decisions is settled;
* the rounding step runs at the lower code with the rc started between the two codes' levels,
* where the logic's code, alternating every cycle, leaves it
while step < 7
  let now = test
  if step = 6
    let now = code
  end
  set preset3 = "$&preset3"
  set preset4 = "$&preset4"
  alterparam v3_start = $preset3
  alterparam v4_start = $preset4
  reset
  let bit_level = vd*(floor(now/32) - 2*floor(now/64))
  set level5 = "$&bit_level"
  let bit_level = vd*(floor(now/16) - 2*floor(now/32))
  set level4 = "$&bit_level"
  let bit_level = vd*(floor(now/8) - 2*floor(now/16))
  set level3 = "$&bit_level"
  let bit_level = vd*(floor(now/4) - 2*floor(now/8))
  set level2 = "$&bit_level"
  let bit_level = vd*(floor(now/2) - 2*floor(now/4))
  set level1 = "$&bit_level"
  let bit_level = vd*(floor(now/1) - 2*floor(now/2))
  set level0 = "$&bit_level"
  alter @vd5[pulse] = [ $level5 $level5 0 100p 100p 1 2 ]
  alter @vd4[pulse] = [ $level4 $level4 0 100p 100p 1 2 ]
  alter @vd3[pulse] = [ $level3 $level3 0 100p 100p 1 2 ]
  alter @vd2[pulse] = [ $level2 $level2 0 100p 100p 1 2 ]
  alter @vd1[pulse] = [ $level1 $level1 0 100p 100p 1 2 ]
  alter @vd0[pulse] = [ $level0 $level0 0 100p 100p 1 2 ]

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
    if (count >= 8) | (k - count >= 9)
      let decided = 1
    else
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
  let error = abs((held_a + held_b)/2 - (preset3 + preset4)/2)
  let margin = abs((held_a + held_b)/2 - vmid_at)/3
  if margin < 1m
    let margin = 1m
  end
  if step = 6
    let error = 0
  end
  echo "run $&runs step $&step code $&now highs $&count of $&k held $&held_a $&held_b preset $&preset3 $&preset4 vmid $&vmid_at"

* the loop keeps the held samples equal as the duty moves, so the crystal follows too
  let xtal = xtal + (held_a - held_b)/(2*slope_ramp)
  let xtal = xtal - period*floor(xtal/period)
  set xtal = "$&xtal"
  alterparam xtal_delay = $xtal

  if (error > margin) & (redo = 0)
    let redo = 1
    let preset3 = (held_a + held_b)/2
    let preset4 = preset3
  else
    let redo = 0
    let tested[step] = now
    let highs[step] = count
    let taken[step] = k
    if step < 6
      let run_of[now] = runs
      let held3[now] = held_a
      let held4[now] = held_b
      if step = 1
        let slope = ((held3[now] + held4[now]) - (held3[32] + held4[32]))/(2*(now - 32))
      end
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

*   the next preset, from the nearest code already run
    let near = 32
    let c = 0
    while c < 64
      if run_of[c] > 0
        if abs(c - test) < abs(near - test)
          let near = c
        end
      end
      let c = c + 1
    end
    let preset3 = (held3[near] + held4[near])/2 + slope*(test - near)
    if step = 6
      let preset3 = (held3[code + 1] + held4[code + 1])/2 - slope/2
      if run_of[code] > 0
        let preset3 = (held3[code] + held4[code] + held3[code + 1] + held4[code + 1])/4
      end
    end
    let preset4 = preset3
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

* duty of vx from the run at the chosen code, or from a run of its own if the search never tried it
let final_run = run_of[code]
if final_run = 0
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
  tran 10p 100n 0 20p
  let runs = runs + 1
  let final_run = runs
end
set final_plot = tran$&final_run
setplot $final_plot
write refbuf_vx.raw v(vx)
.endc
.end
