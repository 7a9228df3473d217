* schram ring tuning over every band at both ends of the vctrl window

.include ../circuits/divider.spice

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
ven en_s 0 pwl(0 0 0.2n 0 0.25n {vdd})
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

* vctrl through the loop filter's resistance
vtune tune 0 0.9
rtune tune vctrl 20k

* ring, drivers and divider at /8, as in the closed loop
xring vctrl band4 band3 band2 band1 band0 en ib_ring ck ckb p0 p90 vdd vss ring
xdrv0 p0 clk0 vdd vss clock_driver
xdrv90 p90 clk90 vdd vss clock_driver
cload0 clk0 0 150f
cload90 clk90 0 150f
vratio1 ratio1 0 {vdd}
vratio0 ratio0 0 0
xdiv ck ckb ratio1 ratio0 div early odd divclk vdd vss divider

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
let flow = vector(32)
let fhigh = vector(32)
let fguess = 700

* both window ends of every band
* the ring runs at its final rate from the second cycle after en rises, so three cycles from there are timed
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  setplot const
  let vb4 = floor($b/16)*$vsup
  let vb3 = (floor($b/8) - 2*floor($b/16))*$vsup
  let vb2 = (floor($b/4) - 2*floor($b/8))*$vsup
  let vb1 = (floor($b/2) - 2*floor($b/4))*$vsup
  let vb0 = ($b - 2*floor($b/2))*$vsup
  alter vband4 dc = $&vb4
  alter vband3 dc = $&vb3
  alter vband2 dc = $&vb2
  alter vband1 dc = $&vb1
  alter vband0 dc = $&vb0
  foreach vt 0.5 1.3
    setplot const
    if $b = 0
      let fguess = 500
    else
      if $vt = 0.5
        let fguess = 0.9*flow[$b - 1]
      else
        let fguess = 0.9*fhigh[$b - 1]
      end
    end
    let tstop = 0.25e-9 + 6/(fguess*1e6)
    let tmax = 1/(fguess*1e6)/60
    set tstop = "$&tstop"
    set tmax = "$&tmax"
    alter vtune dc = $vt
    tran $tmax $tstop 0 $tmax
    meas tran t1 when v(p0)=v(half) rise=2 > /dev/null
    meas tran t2 when v(p0)=v(half) rise=5 > /dev/null
    let fr = 3/(t2 - t1)/1e6
    set fr = "$&fr"
    destroy all
    setplot const
    if $vt = 0.5
      let flow[$b] = $fr
    else
      let fhigh[$b] = $fr
    end
  end
  let fl = flow[$b]
  let fh = fhigh[$b]
  echo "band $b f05 $&fl f13 $&fh"
end

* range and overlap
let f_low_mhz = flow[31]
let f_high_mhz = fhigh[0]
let overlap_pct = 100
let b = 0
while b lt 31
  let lo = flow[b]
  let hi = fhigh[b+1]
  if (fhigh[b] ge 600) and (flow[b+1] le 800)
    let ov = 100*(hi - lo)/lo
    if ov lt overlap_pct
      let overlap_pct = ov
    end
  end
  let b = b + 1
end
print f_low_mhz f_high_mhz overlap_pct

* band for each target, then its curve through the window
* the 800 MHz band gets five points, because the closed loop starts from its vctrl and pulls in only about 1%
foreach target 800 700 600
  setplot const
  let best = 0
  let err = 1e9
  let b = 0
  while b lt 32
    let e = abs((flow[b] + fhigh[b])/2 - $target)
    if e lt err
      let err = e
      let best = b
    end
    let b = b + 1
  end
  set bb = "$&best"
  let vb4 = floor($bb/16)*$vsup
  let vb3 = (floor($bb/8) - 2*floor($bb/16))*$vsup
  let vb2 = (floor($bb/4) - 2*floor($bb/8))*$vsup
  let vb1 = (floor($bb/2) - 2*floor($bb/4))*$vsup
  let vb0 = ($bb - 2*floor($bb/2))*$vsup
  alter vband4 dc = $&vb4
  alter vband3 dc = $&vb3
  alter vband2 dc = $&vb2
  alter vband1 dc = $&vb1
  alter vband0 dc = $&vb0
  let fguess = 0.9*flow[$bb]
  let tstop = 0.25e-9 + 6/(fguess*1e6)
  let tmax = 1/(fguess*1e6)/60
  set tstop = "$&tstop"
  set tmax = "$&tmax"
  if $target = 800
    let n = 5
  else
    let n = 3
  end
  let h = 0.8/(n - 1)
  let fcurve = vector(n)
  let fcurve[0] = flow[$bb]
  let fcurve[n - 1] = fhigh[$bb]
  let k = 1
  while k lt n - 1
    let vt = 0.5 + k*h
    alter vtune dc = $&vt
    tran $tmax $tstop 0 $tmax
    meas tran t1 when v(p0)=v(half) rise=2 > /dev/null
    meas tran t2 when v(p0)=v(half) rise=5 > /dev/null
    let fr = 3/(t2 - t1)/1e6
    set fr = "$&fr"
    destroy all
    setplot const
    let fcurve[k] = $fr
    let k = k + 1
  end
  echo "band $bb curve $&fcurve"

  * quadratic through the nearest point and its neighbours, solved for the target
  let c = 1
  let k = 2
  while k lt n - 1
    if $target gt (fcurve[k - 1] + fcurve[k])/2
      let c = k
    end
    let k = k + 1
  end
  let y0 = fcurve[c - 1]
  let y1 = fcurve[c]
  let y2 = fcurve[c + 1]
  let qa = (y2 - 2*y1 + y0)/2
  let qb = (y2 - y0)/2
  let dy = $target - y1
  let u = 2*dy/(qb + sqrt(qb*qb + 4*qa*dy))
  let vsel = 0.5 + (c + u)*h
  let kvco = (qb + 2*qa*u)/h
  if $target = 800
    let band800 = best
    let vctrl800 = vsel
    let kvco800_mhz_v = kvco
    print band800 vctrl800 kvco800_mhz_v
  end
  if $target = 700
    let band700 = best
    let vctrl700 = vsel
    print band700 vctrl700
  end
  if $target = 600
    let band600 = best
    let vctrl600 = vsel
    print band600 vctrl600
  end
end
.endc
.end
