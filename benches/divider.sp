divider and detector on the ring's own clocks, hold-instant spacing at 6, 7 and 8
.include ../circuits/divider.spice

vsup vdd 0 {vdd}
vgnd vss 0 0

* bias at ptrim and itrim 16, as in the tuning bench
vbias_en bias_en_s 0 {vdd}
rbias_en bias_en_s bias_en 100
vcode16 code16 0 {vdd}
xbias bias_en code16 vss vss vss vss code16 vss vss vss vss ib_ref ib_gm ib_ring ib_cmp vmid vhi vlo vpark vdd vss bias
xlref ib_ref ib_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlgm ib_gm ib_gm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlcmp ib_cmp ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* logic outputs through their output resistance
ven en_s 0 pwl(0 0 0.2n 0 0.25n {vdd})
ren en_s en 100
vband4 band4_s 0 0
vband3 band3_s 0 0
vband2 band2_s 0 0
vband1 band1_s 0 0
vband0 band0_s 0 0
rband4 band4_s band4 1k
rband3 band3_s band3 1k
rband2 band2_s band2 1k
rband1 band1_s band1 1k
rband0 band0_s band0 1k
vratio1 ratio1_s 0 0
vratio0 ratio0_s 0 0
rratio1 ratio1_s ratio1 1k
rratio0 ratio0_s ratio0 1k

* vctrl on the loop filter with the park switch open, fed from the gm stage's side through 1 Mohm
vtune tune 0 0.8
xrtune tune vctrl vss sky130_fd_pr__res_high_po w=0.35 l=1077
vpark_off park_s 0 0
rpark park_s park 1k
xlf vctrl park vpark vdd vss loop_filter

* ring with its drivers, divider and detector as connected in the core
xring vctrl band4 band3 band2 band1 band0 en ib_ring ck ckb p0 p90 vdd vss ring
xdrv0 p0 clk0 vdd vss clock_driver
xdrv90 p90 clk90 vdd vss clock_driver
cload0 clk0 vss 150f
cload90 clk90 vss 150f
xdiv ck ckb ratio1 ratio0 div early odd divclk vdd vss divider
xdet vx div ck ckb odd phi2 phi2b phi1 early_out v3 v4 vdd vss detector
xnov phi1 early_out phi2 phi2b vdd vss nonoverlap

* reference slope at 2 V/ns, placed after a first pass so that vx crosses mid-supply at the holds
vref ref 0 pulse(0 {vdd} 3n 0.9n 0.9n 4.1n 10n)
rref ref vx 50
cw_vx vx vss 15f

* next stages and wires
cw_ck ck vss 20f
cw_ckb ckb vss 20f
cw_div div vss 10f
cw_early early vss 5f
cw_divclk divclk vss 25f
cw_phi1 phi1 vss 10f
cw_early_out early_out vss 8f
cw_v3 v3 vss 23f
cw_v4 v4 vss 23f

.control
set num_threads=1
* gear: with trap, ff_cold at /6 stopped on a clock edge with a time step of 2.5e-24 s (design notes)
option method=gear
* the divider's dynamic latches have no dc path, and gmin stepping stalls on them at ff_cold
option rshunt=1e9
let vd = @vsup[dc]
let vh = vd/2
set vd = "$&vd"
set vh = "$&vh"
set count_ok = 1
set worst = 0

* band and vctrl for 600, 700 and 800 MHz from benches/tuning_table.csv, by the corner's supply
compose bands values 20 14 8
compose tunes values 0.7697 0.8288 0.7844
if vd lt 1.75
  compose bands values 8 4 0
  compose tunes values 0.7961 0.9145 0.8611
end
if vd gt 1.85
  compose bands values 31 29 21
  compose tunes values 0.5927 0.7782 0.7885
end

* the ring starts within 11 ns of en (ringstart bench), so every measurement starts at 14 ns
foreach n 6 7 8
  setplot const
  if $n = 6
    set r1 = 0
    set r0 = 0
  end
  if $n = 7
    set r1 = 0
    set r0 = $vd
  end
  if $n = 8
    set r1 = $vd
    set r0 = 0
  end
  let b = bands[$n - 6]
  let vb4 = floor(b/16)*vd
  let vb3 = (floor(b/8) - 2*floor(b/16))*vd
  let vb2 = (floor(b/4) - 2*floor(b/8))*vd
  let vb1 = (floor(b/2) - 2*floor(b/4))*vd
  let vb0 = (b - 2*floor(b/2))*vd
  let vt = tunes[$n - 6]
  alter vband4 dc = $&vb4
  alter vband3 dc = $&vb3
  alter vband2 dc = $&vb2
  alter vband1 dc = $&vb1
  alter vband0 dc = $&vb0
  alter vtune dc = $&vt
  alter vratio1 dc = $r1
  alter vratio0 dc = $r0
  alter @vref[pulse] = [ 0 $vd 3n 0.9n 0.9n 4.1n 10n ]

* run to 25 ns, read the ring's period and the phase of the holds, place vx and go on
* the stop and resume keep one run a ratio, since the ring's start-up is half of it
* 7 ps a step moved the spacing by 0.2 ps at most against 5 ps, and 10 ps by up to 0.5 ps (design notes)
  delete all
  stop when time > 25n
  tran 5p 80n 0 7p
  meas tran first when v(ck)=$vh rise=1 td=14n
  meas tran last when v(ck)=$vh rise=$n td=14n
  meas tran hold when v(xdet.gate1)=$vh fall=1 td=14n
  let reference = $n*(last - first)/($n - 1)
  let shift = hold - 0.45n
  let delay = shift - reference*floor(shift/reference)
  let width = reference/2 - 0.9n
  let next = hold + reference*ceil((25n - hold)/reference)
  let from1 = next - 1n
  let stop = next + 2*reference
  set delay = "$&delay"
  set width = "$&width"
  set reference = "$&reference"
  set from1 = "$&from1"
  set stop = "$&stop"
  alter @vref[pulse] = [ 0 $vd $delay 0.9n 0.9n $width $reference ]
  delete all
  stop when time > $stop
  resume

* two held pairs, a reference period apart
  let count = $n + 1
  set count = "$&count"
  meas tran h1a when v(xdet.gate1)=$vh fall=1 td=$from1
  meas tran h2a when v(xdet.gate2)=$vh fall=1 td=h1a
  let from2 = h1a + $reference - 1n
  set from2 = "$&from2"
  meas tran h1b when v(xdet.gate1)=$vh fall=1 td=$from2
  meas tran h2b when v(xdet.gate2)=$vh fall=1 td=h1b
  meas tran ck1 when v(ck)=$vh rise=1 td=$from1
  meas tran ck2 when v(ck)=$vh rise=$count td=$from1
  meas tran ckb1 when v(ckb)=$vh rise=1 td=ck1
  meas tran ckb2 when v(ckb)=$vh rise=1 td=ck2
  meas tran edge1 when v(divclk)=$vh rise=1 td=$from1
  meas tran edge2 when v(divclk)=$vh rise=2 td=$from1
  meas tran vx_rise find v(vx) at=h1b
  meas tran vx_fall find v(vx) at=h2b

* spacing against half of N ring periods, measured over the same span
* ck_offset is half a ring period less ckb's rise after ck's, the part of the spacing at 7 that comes
* from the ring's own clocks, because flop b is clocked by ckb there
  let ring_period = (ck2 - ck1)/$n
  let spacing = ((h2a - h1a) + (h2b - h1b))/2 - $n*ring_period/2
  let spacing_ps = spacing*1e12
  let ck_offset_ps = ring_period/2e-12 - ((ckb1 - ck1) + (ckb2 - ck2))/2e-12
  let ring_mhz = 1e-6/ring_period
  let cycles = (edge2 - edge1)/ring_period
  echo spacing{$n}_ps = $&spacing_ps
  echo ring{$n}_mhz = $&ring_mhz
  echo ck_offset{$n}_ps = $&ck_offset_ps
  echo vx_rise{$n}_v = $&vx_rise
  echo vx_fall{$n}_v = $&vx_fall
  if abs(cycles - $n) > 0.05
    set count_ok = 0
  end
  if abs(spacing_ps) > abs($worst)
    set worst = "$&spacing_ps"
  end
end

echo "spacing_error_ps = $worst"
echo "count_ok = $count_ok"
.endc
.end
