gm_stage transfer over input range, output level and trim

vsup vdd 0 {vdd}

* one bias block for each stage, its other currents sunk as their consumers do
.subckt gmbias ib_gm vdd
xb vdd vdd 0 0 0 ib_ref ib_gm ib_ring ib_cmp vmid vhi vlo vpark vdd 0 bias
xlr ib_ref ib_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlg ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlc ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends gmbias
xb0 ib0 vdd gmbias
xb4 ib4 vdd gmbias
xb7 ib7 vdd gmbias

* held samples
* common and difference, or each sample as a fraction of vdd
vcm cm 0 0.9
vdm dm 0 0
vx3 x3 0 0
vx4 x4 0 0
ep v3 p3 dm 0 0.5
en p4 v4 dm 0 0.5
e3 p3 cm x3 0 {vdd}
e4 p4 cm x4 0 {vdd}

* one stage per trim code, output held by a source
xg0 v3 v4 0 0 0 out0 ib0 vdd 0 gm_stage
xg4 v3 v4 vdd 0 0 out4 ib4 vdd 0 gm_stage
xg7 v3 v4 vdd vdd vdd out7 ib7 vdd 0 gm_stage
vout0 out0 0 0.9
vout4 out4 0 0.9
vout7 out7 0 0.9

.control
set num_threads=1

* small-signal gm against common mode
dc vdm -0.01 0.01 0.02 vcm 0.5 1.3 0.1
let ncm = length(v(dm)) / 2
let step = 0.02
let k = 0
let gm0 = vector(ncm)
let gm4 = vector(ncm)
let gm7 = vector(ncm)
while k < ncm
  let gm0[k] = (i(vout0)[2*k+1] - i(vout0)[2*k]) / step
  let gm4[k] = (i(vout4)[2*k+1] - i(vout4)[2*k]) / step
  let gm7[k] = (i(vout7)[2*k+1] - i(vout7)[2*k]) / step
  let k = k + 1
end
let mid = 4
let gm_ua_v = gm4[mid] * 1e6
let gm_spread_pct = 100 * vecmax(abs(gm4 / gm4[mid] - 1))
let trim_low_ratio = gm0[mid] / gm4[mid]
let trim_high_ratio = gm7[mid] / gm4[mid]
print gm_ua_v gm_spread_pct trim_low_ratio trim_high_ratio

* offset at zero input
op
let offset_na = i(vout4) * 1e9
print offset_na

* sign over the whole input range at three output levels
alter vout0 dc = 0.9
alter vout4 dc = 0.9
alter vout7 dc = 0.9
dc vdm -1.2 1.2 0.1 vcm 0.5 1.3 0.1
let large = abs(v(dm)) ge 0.0999
let wrong = large * ((v(dm) * i(vout0) le 0) + (v(dm) * i(vout4) le 0) + (v(dm) * i(vout7) le 0))
let count = length(wrong) * mean(wrong)
set errors_mid = "$&count"

alter vout0 dc = 0.4
alter vout4 dc = 0.4
alter vout7 dc = 0.4
dc vdm -1.2 1.2 0.1 vcm 0.5 1.3 0.1
let large = abs(v(dm)) ge 0.0999
let wrong = large * ((v(dm) * i(vout0) le 0) + (v(dm) * i(vout4) le 0) + (v(dm) * i(vout7) le 0))
let count = length(wrong) * mean(wrong)
set errors_low = "$&count"
let offset_low_na = i(vout4)[112] * 1e9
print offset_low_na

alter vout0 dc = 1.4
alter vout4 dc = 1.4
alter vout7 dc = 1.4
dc vdm -1.2 1.2 0.1 vcm 0.5 1.3 0.1
let large = abs(v(dm)) ge 0.0999
let wrong = large * ((v(dm) * i(vout0) le 0) + (v(dm) * i(vout4) le 0) + (v(dm) * i(vout7) le 0))
let count = length(wrong) * mean(wrong)
set errors_high = "$&count"
let offset_high_na = i(vout4)[112] * 1e9
print offset_high_na

* sign with the samples anywhere between the rails
alter vcm dc = 0
alter vdm dc = 0
set errors_rail = 0
foreach level 0.4 0.9 1.4
  alter vout0 dc = $level
  alter vout4 dc = $level
  alter vout7 dc = $level
  dc vx3 0 1 0.0555556 vx4 0 1 0.0555556
  let diff = v(v3) - v(v4)
  let large = abs(diff) ge 0.0999
  let wrong = large * ((diff * i(vout0) le 0) + (diff * i(vout4) le 0) + (diff * i(vout7) le 0))
  let count = $errors_rail + length(wrong) * mean(wrong)
  set errors_rail = "$&count"
end

let sign_errors = $errors_mid + $errors_low + $errors_high + $errors_rail
print sign_errors
.endc
.end
