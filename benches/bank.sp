* schram ring bank plates, bank device voltages and frequency drift after the release and after a band step

.param t_step=2.05u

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
* band 15 from the release, then 16 at t_step: bits 0 to 3 turn off and bit 4 turns on
ven en_s 0 pwl(0 0 0.2n 0 0.25n {vdd})
ren en_s en 100
vband4 band4_s 0 pwl(0 0 {t_step} 0 {t_step+50p} {vdd})
vband3 band3_s 0 pwl(0 {vdd} {t_step} {vdd} {t_step+50p} 0)
vband2 band2_s 0 pwl(0 {vdd} {t_step} {vdd} {t_step+50p} 0)
vband1 band1_s 0 pwl(0 {vdd} {t_step} {vdd} {t_step+50p} 0)
vband0 band0_s 0 pwl(0 {vdd} {t_step} {vdd} {t_step+50p} 0)
rband4 band4_s band4 100
rband3 band3_s band3 100
rband2 band2_s band2 100
rband1 band1_s band1 100
rband0 band0_s band0 100
vtune tune 0 0.9
rtune tune vctrl 20k

* ring, drivers and the divider's first cell, which alone loads ck and ckb
* the rest of the divider is left out, because it doubles the run time and loads no ring node
xring vctrl band4 band3 band2 band1 band0 en ib_ring ck ckb p0 p90 vdd vss ring
xdrv0 p0 clk0 vdd vss clock_driver
xdrv90 p90 clk90 vdd vss clock_driver
cload0 clk0 0 150f
cload90 clk90 0 150f
xcell1 ck ckb vss vdd out1 modout1 vdd vss div23
cout1 out1 0 5f
cmodout1 modout1 0 5f

.control
set num_threads=1
option method=trap
* the divider cell's dynamic latches leave nodes without a dc path; 1e9 would pull 2 nA from the
* ring's filtered current node and drift the ring by about -100 ppm a microsecond after the release
option rshunt=1e12
save v(p0) v(half) v(band0) v(band1) v(band2) v(band3) v(band4) v(xring.vhold)
foreach n a1 b1 a2 b2 a3 b3 a4 b4
  foreach b 0 1 2 3 4
    save v(xring.{$n}c$b)
  end
end
tran 25p 4.1u 0 25p

* mean frequency over 0.1 to 0.3 us and 1.8 to 2 us after the release and after the step
let fwin = vector(4)
let k = 0
foreach ta 0.1e-6 1.8e-6 2.15e-6 3.85e-6
  let tb = $ta + 0.2e-6
  meas tran e1 when v(p0)=v(half) rise=1 td=$ta > /dev/null
  meas tran e2 when v(p0)=v(half) rise=11 td=$ta > /dev/null
  let n = floor(10*(tb - e1)/(e2 - e1))
  let n1 = n + 1
  set n1 = "$&n1"
  meas tran e3 when v(p0)=v(half) rise=$n1 td=$ta > /dev/null
  let fwin[k] = n/(e3 - e1)/1e6
  let k = k + 1
end
let f_start_mhz = fwin[0]
let f_step_mhz = fwin[2]
let drift_start_ppm = 1e6*(fwin[1] - fwin[0])/fwin[0]
let drift_step_ppm = 1e6*(fwin[3] - fwin[2])/fwin[2]
print f_start_mhz f_step_mhz drift_start_ppm drift_step_ppm

* plates, on and off, from 0.2 us after each event; the first 0.2 us is printed apart, because a
* plate that the release or a step leaves away from its node's mean dips until its hold has centred it
let plate_low_v = 10
let plate_high_v = -10
let event_low_v = 10
foreach n a1 b1 a2 b2 a3 b3 a4 b4
  foreach b 0 1 2 3 4
    meas tran lo1 min v(xring.{$n}c$b) from=0.2u to=2.05u > /dev/null
    meas tran hi1 max v(xring.{$n}c$b) from=0.2u to=2.05u > /dev/null
    meas tran lo2 min v(xring.{$n}c$b) from=2.25u to=4.1u > /dev/null
    meas tran hi2 max v(xring.{$n}c$b) from=2.25u to=4.1u > /dev/null
    meas tran dip1 min v(xring.{$n}c$b) from=0 to=0.2u > /dev/null
    meas tran dip2 min v(xring.{$n}c$b) from=2.05u to=2.25u > /dev/null
    meas tran late2 min v(xring.{$n}c$b) from=3.9u to=4.1u > /dev/null
    echo "plate $n $b low $&lo1 $&lo2 high $&hi1 $&hi2 dip $&dip1 $&dip2 late $&late2"
    let plate_low_v = min(plate_low_v, min(lo1, lo2))
    let plate_high_v = max(plate_high_v, max(hi1, hi2))
    let event_low_v = min(event_low_v, min(dip1, dip2))
  end
end
print plate_low_v plate_high_v event_low_v

* largest terminal voltage of the bank's switches and hold devices, on or off
* each has its source and body on vss and its drain on the plate; the gate is the band bit or vhold
let stress_v = 0
foreach n a1 b1 a2 b2 a3 b3 a4 b4
  foreach b 0 1 2 3 4
    let plate = v(xring.{$n}c$b)
    let stress_v = max(stress_v, vecmax(abs(plate)))
    let stress_v = max(stress_v, vecmax(abs(v(band$b) - plate)))
    let stress_v = max(stress_v, vecmax(abs(v(xring.vhold) - plate)))
  end
end
foreach b 0 1 2 3 4
  let stress_v = max(stress_v, vecmax(abs(v(band$b))))
end
let stress_v = max(stress_v, vecmax(abs(v(xring.vhold))))
meas tran vhold_v avg v(xring.vhold) from=1u to=2u > /dev/null
print vhold_v
print stress_v
.endc
.end
