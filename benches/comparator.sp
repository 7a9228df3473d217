comparator kickback, decision time and decisions

vsup vdd 0 {vdd}

* 100 MHz clock through 50 ohm and two inverters
vck ck0 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rck ck0 ck1 50
xck1p ckb ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck1n ckb ck1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck2p clk ckb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xck2n clk ckb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* each pin through 100 kohm with 50 fF, its current sensed at the pin
.subckt kickcase vp vn clk out vdd
r1 vp n1 100k
c1 n1 0 50f
vs1 n1 inp1 0
r2 vp n2 100k
c2 n2 0 50f
vs2 n2 inp2 0
r3 vn n3 100k
c3 n3 0 50f
vs3 n3 inn1 0
r4 vn n4 100k
c4 n4 0 50f
vs4 n4 inn2 0
xc inp1 inp2 inn1 inn2 clk out vdd 0 comparator
cl out 0 5f
.ends kickcase

* levels 0.5, 0.9, 1.3 V, differences +-2 and +-20 mV, each starting from the opposite decision
vp1 p1 0 0.5010
vn1 m1 0 0.4990
x1 p1 m1 clk o1 vdd kickcase
vp2 p2 0 0.4990
vn2 m2 0 0.5010
x2 p2 m2 clk o2 vdd kickcase
vp3 p3 0 0.5100
vn3 m3 0 0.4900
x3 p3 m3 clk o3 vdd kickcase
vp4 p4 0 0.4900
vn4 m4 0 0.5100
x4 p4 m4 clk o4 vdd kickcase
vp5 p5 0 0.9010
vn5 m5 0 0.8990
x5 p5 m5 clk o5 vdd kickcase
vp6 p6 0 0.8990
vn6 m6 0 0.9010
x6 p6 m6 clk o6 vdd kickcase
vp7 p7 0 0.9100
vn7 m7 0 0.8900
x7 p7 m7 clk o7 vdd kickcase
vp8 p8 0 0.8900
vn8 m8 0 0.9100
x8 p8 m8 clk o8 vdd kickcase
vp9 p9 0 1.3010
vn9 m9 0 1.2990
x9 p9 m9 clk o9 vdd kickcase
vp10 p10 0 1.2990
vn10 m10 0 1.3010
x10 p10 m10 clk o10 vdd kickcase
vp11 p11 0 1.3100
vn11 m11 0 1.2900
x11 p11 m11 clk o11 vdd kickcase
vp12 p12 0 1.2900
vn12 m12 0 1.3100
x12 p12 m12 clk o12 vdd kickcase

.ic v(o1)=0 v(o2)={vdd} v(o3)=0 v(o4)={vdd} v(o5)=0 v(o6)={vdd} v(o7)=0 v(o8)={vdd} v(o9)=0 v(o10)={vdd} v(o11)=0 v(o12)={vdd}

.control
set num_threads=1
tran 5p 46n
let half = v(vdd)[0] / 2
meas tran tclk when v(clk)=half rise=1
let wrong_decisions = 0
let decision_ns = 0
meas tran first1 find v(o1) at=14n
meas tran last1 find v(o1) at=45n
if (first1 gt half) & (last1 gt half)
  meas tran t1 when v(o1)=half rise=1
  let decision_ns = max(decision_ns, (t1 - tclk) * 1e9)
else
  let wrong_decisions = wrong_decisions + 1
end
meas tran first2 find v(o2) at=14n
meas tran last2 find v(o2) at=45n
if (first2 lt half) & (last2 lt half)
  meas tran t2 when v(o2)=half fall=1
  let decision_ns = max(decision_ns, (t2 - tclk) * 1e9)
else
  let wrong_decisions = wrong_decisions + 1
end
meas tran first3 find v(o3) at=14n
meas tran last3 find v(o3) at=45n
if (first3 gt half) & (last3 gt half)
  meas tran t3 when v(o3)=half rise=1
  let decision_ns = max(decision_ns, (t3 - tclk) * 1e9)
else
  let wrong_decisions = wrong_decisions + 1
end
meas tran first4 find v(o4) at=14n
meas tran last4 find v(o4) at=45n
if (first4 lt half) & (last4 lt half)
  meas tran t4 when v(o4)=half fall=1
  let decision_ns = max(decision_ns, (t4 - tclk) * 1e9)
else
  let wrong_decisions = wrong_decisions + 1
end
meas tran first5 find v(o5) at=14n
meas tran last5 find v(o5) at=45n
if (first5 gt half) & (last5 gt half)
  meas tran t5 when v(o5)=half rise=1
  let decision_ns = max(decision_ns, (t5 - tclk) * 1e9)
else
  let wrong_decisions = wrong_decisions + 1
end
meas tran first6 find v(o6) at=14n
meas tran last6 find v(o6) at=45n
if (first6 lt half) & (last6 lt half)
  meas tran t6 when v(o6)=half fall=1
  let decision_ns = max(decision_ns, (t6 - tclk) * 1e9)
else
  let wrong_decisions = wrong_decisions + 1
end
meas tran first7 find v(o7) at=14n
meas tran last7 find v(o7) at=45n
if (first7 gt half) & (last7 gt half)
  meas tran t7 when v(o7)=half rise=1
  let decision_ns = max(decision_ns, (t7 - tclk) * 1e9)
else
  let wrong_decisions = wrong_decisions + 1
end
meas tran first8 find v(o8) at=14n
meas tran last8 find v(o8) at=45n
if (first8 lt half) & (last8 lt half)
  meas tran t8 when v(o8)=half fall=1
  let decision_ns = max(decision_ns, (t8 - tclk) * 1e9)
else
  let wrong_decisions = wrong_decisions + 1
end
meas tran first9 find v(o9) at=14n
meas tran last9 find v(o9) at=45n
if (first9 gt half) & (last9 gt half)
  meas tran t9 when v(o9)=half rise=1
  let decision_ns = max(decision_ns, (t9 - tclk) * 1e9)
else
  let wrong_decisions = wrong_decisions + 1
end
meas tran first10 find v(o10) at=14n
meas tran last10 find v(o10) at=45n
if (first10 lt half) & (last10 lt half)
  meas tran t10 when v(o10)=half fall=1
  let decision_ns = max(decision_ns, (t10 - tclk) * 1e9)
else
  let wrong_decisions = wrong_decisions + 1
end
meas tran first11 find v(o11) at=14n
meas tran last11 find v(o11) at=45n
if (first11 gt half) & (last11 gt half)
  meas tran t11 when v(o11)=half rise=1
  let decision_ns = max(decision_ns, (t11 - tclk) * 1e9)
else
  let wrong_decisions = wrong_decisions + 1
end
meas tran first12 find v(o12) at=14n
meas tran last12 find v(o12) at=45n
if (first12 lt half) & (last12 lt half)
  meas tran t12 when v(o12)=half fall=1
  let decision_ns = max(decision_ns, (t12 - tclk) * 1e9)
else
  let wrong_decisions = wrong_decisions + 1
end

* kick over the cycle from 1 ns before the fourth rising edge
let win = (time ge 34n) & (time le 44n)
let kick_fc = 0
let net_kick_fc = 0
let q = integ(i(v.x1.vs1))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x1.vs2))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x1.vs3))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x1.vs4))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x2.vs1))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x2.vs2))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x2.vs3))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x2.vs4))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x3.vs1))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x3.vs2))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x3.vs3))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x3.vs4))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x4.vs1))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x4.vs2))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x4.vs3))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x4.vs4))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x5.vs1))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x5.vs2))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x5.vs3))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x5.vs4))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x6.vs1))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x6.vs2))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x6.vs3))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x6.vs4))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x7.vs1))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x7.vs2))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x7.vs3))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x7.vs4))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x8.vs1))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x8.vs2))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x8.vs3))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x8.vs4))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x9.vs1))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x9.vs2))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x9.vs3))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x9.vs4))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x10.vs1))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x10.vs2))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x10.vs3))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x10.vs4))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x11.vs1))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x11.vs2))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x11.vs3))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x11.vs4))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x12.vs1))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x12.vs2))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x12.vs3))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
let q = integ(i(v.x12.vs4))
meas tran q0 find q at=34n
meas tran q1 find q at=44n
let kick_fc = max(kick_fc, vecmax(abs(q - q0) * win) * 1e15)
if abs(q1 - q0) * 1e15 gt abs(net_kick_fc)
  let net_kick_fc = (q1 - q0) * 1e15
end
print kick_fc net_kick_fc decision_ns wrong_decisions
.endc
.end
