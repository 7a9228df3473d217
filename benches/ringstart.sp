* schram ring start-up from en release and from equal stage outputs

.include ../circuits/divider.spice

.param en_low=0 t_release=2n

vdd vdd 0 {vdd}
vss vss 0 0
ehalf half 0 vdd 0 0.5

* bias
vbias_en bias_en_s 0 {vdd}
rbias_en bias_en_s bias_en 100
vptrim4 pt4 0 {vdd}
vptrim0 pt0 0 0
vitrim4 it4 0 {vdd}
xbias bias_en pt4 pt0 pt0 pt0 pt0 it4 pt0 pt0 pt0 pt0 ib_ref ib_gm ib_ring ib_cmp vmid vhi vlo vpark vdd vss bias
xlref ib_ref ib_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlgm ib_gm ib_gm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlcmp ib_cmp ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* controls
ven en_s 0 pwl(0 {en_low} {t_release} {en_low} {t_release+50p} {vdd})
ren en_s en 100
vband4 band4_s 0 0
vband3 band3_s 0 0
vband2 band2_s 0 0
vband1 band1_s 0 0
vband0 band0_s 0 0
rband4 band4_s band4 100
rband3 band3_s band3 100
rband2 band2_s band2 100
rband1 band1_s band1 100
rband0 band0_s band0 100
vtune tune 0 0.9
rtune tune vctrl 20k

* ring, drivers and divider
xring vctrl band4 band3 band2 band1 band0 en ib_ring ck ckb p0 p90 vdd vss ring
xdrv0 p0 clk0 vdd vss clock_driver
xdrv90 p90 clk90 vdd vss clock_driver
cload0 clk0 0 150f
cload90 clk90 0 150f
vratio1 ratio1 0 {vdd}
vratio0 ratio0 0 0
xdiv ck ckb ratio1 ratio0 div early odd divclk vdd vss divider

* equal outputs on every stage at the start of each run
.ic v(xring.a1)={vdd} v(xring.b1)={vdd} v(xring.a2)=0 v(xring.b2)=0 v(xring.a3)={vdd} v(xring.b3)={vdd} v(xring.a4)=0 v(xring.b4)=0

.control
set num_threads=1
option method=trap
* the divider's dynamic latches leave nodes without a dc path, and gmin stepping stalls on them at ff_cold
option rshunt=1e9
op
let vsup = v(vdd)
set vsup = "$&vsup"
destroy all
setplot const
let failures = 0
let start_ns = 0

* en released at every band, then equal outputs with en held high
foreach case 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34
  setplot const
  if $case lt 32
    let band = $case
    let trel = 2e-9
    alterparam en_low = 0
    alterparam t_release = 2n
  else
    let band = 15*($case - 32) + ($case - 32)*($case - 33)/2
    let trel = 0
    alterparam en_low = $vsup
    alterparam t_release = 1n
  end
  reset
  set band = "$&band"
  set trel = "$&trel"
  let vb4 = floor($band/16)*$vsup
  let vb3 = (floor($band/8) - 2*floor($band/16))*$vsup
  let vb2 = (floor($band/4) - 2*floor($band/8))*$vsup
  let vb1 = (floor($band/2) - 2*floor($band/4))*$vsup
  let vb0 = ($band - 2*floor($band/2))*$vsup
  alter vband4 dc = $&vb4
  alter vband3 dc = $&vb3
  alter vband2 dc = $&vb2
  alter vband1 dc = $&vb1
  alter vband0 dc = $&vb0
  if $case lt 32
    let tstop = 14e-9
  else
    let tstop = 32e-9
  end
  let tcheck = tstop - 5e-9
  set tstop = "$&tstop"
  set tcheck = "$&tcheck"
  tran 10p $tstop 0 10p
  let lo = 0.2*$vsup
  let hi = 0.8*$vsup
  let tfall1 = -1
  let trise1 = -1
  let tfall2 = -1
  meas tran tfall1 when v(xring.a1)=lo fall=1 from=$trel > /dev/null
  meas tran trise1 when v(xring.a1)=hi rise=1 from=tfall1 > /dev/null
  meas tran tfall2 when v(xring.a1)=lo fall=1 from=trise1 > /dev/null
  meas tran vtop max v(xring.a1) from=$tcheck to=$tstop > /dev/null
  meas tran vbot min v(xring.a1) from=$tcheck to=$tstop > /dev/null
  let ok = (tfall2 gt trise1) and (trise1 gt tfall1) and (vtop gt 0.9*$vsup) and (vbot lt 0.1*$vsup)
  let tstart = (tfall2 - $trel)*1e9
  set ok = "$&ok"
  set tstart = "$&tstart"
  destroy all
  setplot const
  echo "case $case band $band start $tstart ns ok $ok"
  if $ok = 0
    let failures = failures + 1
  else
    if $tstart gt start_ns
      let start_ns = $tstart
    end
  end
end
print failures start_ns
.endc
.end
