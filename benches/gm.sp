gm_stage transfer over input range, output level and every gain trim code

vsup vdd 0 {vdd}

* one bias block for each stage, its other currents sunk as their consumers do
.subckt gmbias ib_gm vdd
xb vdd vdd 0 0 0 0 vdd 0 0 0 0 ib_ref ib_gm ib_ring ib_cmp vmid vhi vlo vpark vdd 0 bias
xlr ib_ref ib_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlg ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlc ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends gmbias
xb0 ib0 vdd gmbias
xbm ibm vdd gmbias
xb31 ib31 vdd gmbias

* held samples
* common and difference, or each sample as a fraction of vdd
vcm cm 0 0.9
vdm dm 0 0 ac 1
vx3 x3 0 0
vx4 x4 0 0
ep v3 p3 dm 0 0.5
en p4 v4 dm 0 0.5
e3 p3 cm x3 0 {vdd}
e4 p4 cm x4 0 {vdd}

* codes of the middle stage, from the logic through its output resistance
vm4 m4s 0 {vdd}
vm3 m3s 0 0
vm2 m2s 0 0
vm1 m1s 0 0
vm0 m0s 0 0
rm4 m4s m4 1k
rm3 m3s m3 1k
rm2 m2s m2 1k
rm1 m1s m1 1k
rm0 m0s m0 1k

* the two end codes and one that sweeps, each output held by a source
xg0 v3 v4 0 0 0 0 0 out0 ib0 vdd 0 gm_stage
xgm v3 v4 m4 m3 m2 m1 m0 outm ibm vdd 0 gm_stage
xg31 v3 v4 vdd vdd vdd vdd vdd out31 ib31 vdd 0 gm_stage
vout0 out0 0 0.9
voutm outm 0 0.9
vout31 out31 0 0.9

.control
set num_threads=1
op
let vsup = v(vdd)
set vsup = "$&vsup"
let offset_na = i(voutm) * 1e9
print offset_na
destroy all
setplot const

* small-signal gm at every code, mid-supply samples, mid-window output
let law = vector(32)
let code = 0
while code < 32
  let b4 = floor(code/16)*$vsup
  let b3 = (floor(code/8) - 2*floor(code/16))*$vsup
  let b2 = (floor(code/4) - 2*floor(code/8))*$vsup
  let b1 = (floor(code/2) - 2*floor(code/4))*$vsup
  let b0 = (code - 2*floor(code/2))*$vsup
  alter vm4 dc = $&b4
  alter vm3 dc = $&b3
  alter vm2 dc = $&b2
  alter vm1 dc = $&b1
  alter vm0 dc = $&b0
  dc vdm -0.01 0.01 0.02
  let g = (i(voutm)[1] - i(voutm)[0]) / 0.02 * 1e6
  set g = "$&g"
  set c = "$&code"
  destroy all
  setplot const
  let law[code] = $g
  echo "gm{$c}_ua_v = $g"
  let code = code + 1
end
let trim_ratio = law[31] / law[0]
let trim_step_pct = 0
let trim_step_min_pct = 100
let k = 0
while k < 31
  let step = 100 * (law[k+1] / law[k] - 1)
  if step > trim_step_pct
    let trim_step_pct = step
  end
  if step < trim_step_min_pct
    let trim_step_min_pct = step
  end
  let k = k + 1
end
print trim_ratio trim_step_pct trim_step_min_pct

* gm against common mode at codes 0, 16 and 31
alter vm4 dc = $vsup
alter vm3 dc = 0
alter vm2 dc = 0
alter vm1 dc = 0
alter vm0 dc = 0
dc vdm -0.01 0.01 0.02 vcm 0.5 1.3 0.1
let ncm = length(v(dm)) / 2
let gm0 = vector(ncm)
let gmm = vector(ncm)
let gm31 = vector(ncm)
let k = 0
while k < ncm
  let gm0[k] = (i(vout0)[2*k+1] - i(vout0)[2*k]) / 0.02
  let gmm[k] = (i(voutm)[2*k+1] - i(voutm)[2*k]) / 0.02
  let gm31[k] = (i(vout31)[2*k+1] - i(vout31)[2*k]) / 0.02
  let k = k + 1
end
let mid = 4
let gm_ua_v = gmm[mid] * 1e6
let spread = vector(3)
let spread[0] = vecmax(abs(gm0 / gm0[mid] - 1))
let spread[1] = vecmax(abs(gmm / gmm[mid] - 1))
let spread[2] = vecmax(abs(gm31 / gm31[mid] - 1))
let gm_spread_pct = 100 * vecmax(spread)
print gm_ua_v gm_spread_pct

* phase and gain at the loop's crossover against 100 kHz
ac lin 3 100k 2.7meg
let phase_lag_deg = -180
let gain_rise_pct = -100
foreach out vout0 voutm vout31
  let iv = i($out)
  let pv = cph(iv)
  let mv = mag(iv)
  let lag = 180 / pi * (pv[0] - pv[2])
  let rise = 100 * (mv[2] / mv[0] - 1)
  if lag > phase_lag_deg
    let phase_lag_deg = lag
  end
  if rise > gain_rise_pct
    let gain_rise_pct = rise
  end
end
print phase_lag_deg gain_rise_pct

* sign over the whole input range at three output levels
* a coarse grid, and the smallest difference that counts on a finer common-mode grid
set errors = 0
foreach level 0.9 0.4 1.4
  alter vout0 dc = $level
  alter voutm dc = $level
  alter vout31 dc = $level
  foreach fine 0 1
    if $fine = 0
      dc vdm -1.2 1.2 0.2 vcm 0.5 1.3 0.2
    else
      dc vdm -0.1 0.1 0.2 vcm 0.5 1.3 0.1
    end
    let large = abs(v(dm)) ge 0.0999
    let wrong = large * ((v(dm) * i(vout0) le 0) + (v(dm) * i(voutm) le 0) + (v(dm) * i(vout31) le 0))
    let count = $errors + length(wrong) * mean(wrong)
    set errors = "$&count"
    destroy all
  end
end

* sign with the samples anywhere between the rails
alter vcm dc = 0
alter vdm dc = 0
foreach level 0.4 0.9 1.4
  alter vout0 dc = $level
  alter voutm dc = $level
  alter vout31 dc = $level
  dc vx3 0 1 0.1666667 vx4 0 1 0.1666667
  let diff = v(v3) - v(v4)
  let large = abs(diff) ge 0.0999
  let wrong = large * ((diff * i(vout0) le 0) + (diff * i(voutm) le 0) + (diff * i(vout31) le 0))
  let count = $errors + length(wrong) * mean(wrong)
  set errors = "$&count"
  destroy all
end
let sign_errors = $errors
print sign_errors
.endc
.end
