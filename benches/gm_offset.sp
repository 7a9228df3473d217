gm_stage offset at zero differential input, one sample

vsup vdd 0 {vdd}
.subckt gmbias ib_gm vdd
xb vdd vdd 0 0 0 0 vdd 0 0 0 0 ib_ref ib_gm ib_ring ib_cmp vmid vhi vlo vpark vdd 0 bias
xlr ib_ref ib_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlg ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlc ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends gmbias
xb ib vdd gmbias

* held samples at mid-supply, output at mid-window
vcm cm 0 0.9
vdm dm 0 0
ep v3 cm dm 0 0.5
en cm v4 dm 0 0.5
vg4 g4 0 0
vg3 g3 0 0
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 0
xg v3 v4 g4 g3 g2 g1 g0 out ib vdd 0 gm_stage
vout out 0 0.9

.control
set num_threads=1
op
let vsup = v(vdd)
set vsup = "$&vsup"
destroy all

* every diode setting, with the fewest and with the most output units
foreach code 0 15 16 31
  let b4 = floor($code/16)*$vsup
  let b3 = (floor($code/8) - 2*floor($code/16))*$vsup
  let b2 = (floor($code/4) - 2*floor($code/8))*$vsup
  let b1 = (floor($code/2) - 2*floor($code/4))*$vsup
  let b0 = ($code - 2*floor($code/2))*$vsup
  alter vg4 dc = $&b4
  alter vg3 dc = $&b3
  alter vg2 dc = $&b2
  alter vg1 dc = $&b1
  alter vg0 dc = $&b0
  dc vdm -0.01 0.01 0.01

  * output current at zero difference, referred to the input by the same sample's gm
  * and to the reference by the detector's gain of 2 S, S = 1.73 mV/ps
  let gm = (i(vout)[2] - i(vout)[0]) / 0.02
  let offset_mv = i(vout)[1] / gm * 1e3
  let offset_ps = offset_mv / (2 * 1.73)
  echo "code $code"
  print offset_mv offset_ps
  destroy all
end
.endc
.end
