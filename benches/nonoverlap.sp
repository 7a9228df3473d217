nonoverlap gap between the detector's phi1 and the transfer phases
.include ../circuits/divider.spice

.subckt bench_inverter in out vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends bench_inverter

vsup vdd 0 {vdd}
vgnd vss 0 0
vratio1 ratio1 0 0
vratio0 ratio0 0 0

* ring clocks, complementary sources
vckp ckp 0 pulse(0 {vdd} 0.8n 40p 40p 0.585n 1.25n)
vckn ckn 0 pulse({vdd} 0 0.8n 40p 40p 0.585n 1.25n)
rckp ckp ckpin 50
rckn ckn cknin 50
xckp ckpin ckb vdd vss bench_inverter
xckn cknin ck vdd vss bench_inverter
cw_ck ck vss 20f
cw_ckb ckb vss 20f

* vx parked at mid-supply, the gaps do not depend on it
vvx vxs 0 dc {vdd/2}
rvx vxs vx 1k
cw_vx vx vss 40f

xdiv ck ckb ratio1 ratio0 div early odd divclk vdd vss divider
xdet vx div ck ckb odd phi2 phi2b phi1 early_out v3 v4 vdd vss detector
xnov phi1 early_out phi2 phi2b vdd vss nonoverlap

* next stages and wires
cw_div div vss 10f
cw_early early vss 5f
cw_divclk divclk vss 25f
cw_phi1 phi1 vss 15f
cw_early_out early_out vss 12f
cw_v3 v3 vss 10f
cw_v4 v4 vss 10f

.control
set num_threads=1
let vd = @vsup[dc]
let vh = vd/2
set vd = "$&vd"
set vh = "$&vh"
set least_on2 = 1e6
set least_off2 = 1e6
set least_on2b = 1e6
set least_off2b = 1e6

* 800 MHz at 8 and 7, then the ring's range ends at 7 and 8
foreach case 1 2 3 4
  if $case = 1
    set r1 = $vd
    set r0 = 0
    set n = 8
    set period = 1.25e-9
  end
  if $case = 2
    set r1 = 0
    set r0 = $vd
    set n = 7
    set period = 1.25e-9
  end
  if $case = 3
    set r1 = 0
    set r0 = $vd
    set n = 7
    set period = 0.87e-9
  end
  if $case = 4
    set r1 = $vd
    set r0 = 0
    set n = 8
    set period = 1.667e-9
  end
  let width = $period/2 - 40p
  let reference = $n * $period
  let settle = 3 * reference
  let stop = 5 * reference
  set width = "$&width"
  set settle = "$&settle"
  set stop = "$&stop"
  alter @vratio1[dc] = $r1
  alter @vratio0[dc] = $r0
  alter @vckp[pulse] = [ 0 $vd 0.8n 40p 40p $width $period ]
  alter @vckn[pulse] = [ $vd 0 0.8n 40p 40p $width $period ]
* at most 4 ps a step: against 2 ps every gap moved by 0.6 ps at most and gap_ps by 0.05 ps (design notes)
  tran 2p $stop 0 4p

* phi1 edges in the fourth reference cycle, each transfer edge beside them
  meas tran rise1 when v(phi1)=$vh rise=1 td=$settle
  meas tran fall1 when v(phi1)=$vh fall=1 td=rise1
  let before_rise = rise1 - reference/2
  let before_fall = fall1 - reference/4
  meas tran fall2 when v(phi2)=$vh fall=1 td=before_rise
  meas tran rise2 when v(phi2)=$vh rise=1 td=fall1
  meas tran rise2b when v(phi2b)=$vh rise=1 td=rise1
  meas tran fall2b when v(phi2b)=$vh fall=1 td=before_fall
  let on2 = (rise2 - fall1) * 1e12
  let off2 = (rise1 - fall2) * 1e12
  let on2b = (rise2b - rise1) * 1e12
  let off2b = (fall1 - fall2b) * 1e12
  echo case $case at $n: phi2 on $&on2 off $&off2, phi2b on $&on2b off $&off2b
  if on2 < $least_on2
    set least_on2 = "$&on2"
  end
  if off2 < $least_off2
    set least_off2 = "$&off2"
  end
  if on2b < $least_on2b
    set least_on2b = "$&on2b"
  end
  if off2b < $least_off2b
    set least_off2b = "$&off2b"
  end
end

let gap_phi2_on_ps = $least_on2
let gap_phi2_off_ps = $least_off2
let gap_phi2b_on_ps = $least_on2b
let gap_phi2b_off_ps = $least_off2b
let gap_rise_ps = min(gap_phi2_off_ps, gap_phi2b_on_ps)
let gap_fall_ps = min(gap_phi2_on_ps, gap_phi2b_off_ps)
let gap_ps = min(gap_rise_ps, gap_fall_ps)
print gap_phi2_on_ps gap_phi2_off_ps gap_phi2b_on_ps gap_phi2b_off_ps
print gap_rise_ps gap_fall_ps gap_ps
.endc
.end
