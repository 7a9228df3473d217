detector with its divider and nonoverlap generator, hold-instant spacing at 6, 7 and 8 on source clocks
.include ../circuits/divider.spice
.include ../circuits/div23.spice
.include ../circuits/nonoverlap.spice

.subckt bench_inverter in out vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends

vsup vdd 0 {vdd}
vgnd vss 0 0

* ring clocks from 50 ohm sources through two inverters each, ckb half a period after ck
vck cks 0 pulse(0 {vdd} 1n 60p 60p 773p 1.667n)
vckb ckbs 0 pulse(0 {vdd} 1.833n 60p 60p 773p 1.667n)
rck cks ck0 50
rckb ckbs ckb0 50
xick1 ck0 ck1 vdd vss bench_inverter
xick2 ck1 ck vdd vss bench_inverter
xickb1 ckb0 ckb1 vdd vss bench_inverter
xickb2 ckb1 ckb vdd vss bench_inverter

* ratio from the logic through its output resistance
vratio1 ratio1_s 0 0
vratio0 ratio0_s 0 0
rratio1 ratio1_s ratio1 1k
rratio0 ratio0_s ratio0 1k

xdiv ck ckb ratio1 ratio0 div early odd divclk vdd vss divider
xdet vx div ck ckb odd phi2 phi2b phi1 early_out v3 v4 vdd vss detector
xnov phi1 early_out phi2 phi2b vdd vss nonoverlap

* reference slope at 2 V/ns through the buffer's 50 ohm, placed after a first pass
vref ref 0 pulse(0 {vdd} 3n 0.9n 0.9n 4.1n 10n)
rref ref vx 50
cw_vx vx vss 15f

* the ring's other loads, the gm stage's inputs and wires
cw_ck ck vss 20f
cw_ckb ckb vss 20f
cw_divclk divclk vss 25f
cw_early early vss 5f
cw_v3 v3 vss 23f
cw_v4 v4 vss 23f

.control
set num_threads=1
option method=gear
* the divider's and the flops' dynamic nodes have no dc path
option rshunt=1e9
let vd = @vsup[dc]
let vh = vd/2
set vd = "$&vd"
set vh = "$&vh"
set worst = 0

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
  let period = 10n/$n
  let high = period/2 - 60p
  let later = 1n + period/2
  set period = "$&period"
  set high = "$&high"
  set later = "$&later"
  alter @vck[pulse] = [ 0 $vd 1n 60p 60p $high $period ]
  alter @vckb[pulse] = [ 0 $vd $later 60p 60p $high $period ]
  alter vratio1 dc = $r1
  alter vratio0 dc = $r0
  alter @vref[pulse] = [ 0 $vd 3n 0.9n 0.9n 4.1n 10n ]

* run to 25 ns, place vx's edges at the holds and go on for two reference periods
  delete all
  stop when time > 25n
  tran 5p 60n
  meas tran hold when v(xdet.gate1)=$vh fall=1 td=5n
  let shift = hold - 0.45n
  let delay = shift - 10n*floor(shift/10n)
  let next = hold + 10n*ceil((25n - hold)/10n)
  let from1 = next - 1n
  let stop = next + 20n
  set delay = "$&delay"
  set from1 = "$&from1"
  set stop = "$&stop"
  alter @vref[pulse] = [ 0 $vd $delay 0.9n 0.9n 4.1n 10n ]
  delete all
  stop when time > $stop
  resume

  meas tran h1a when v(xdet.gate1)=$vh fall=1 td=$from1
  meas tran h2a when v(xdet.gate2)=$vh fall=1 td=h1a
  let from2 = h1a + 9n
  set from2 = "$&from2"
  meas tran h1b when v(xdet.gate1)=$vh fall=1 td=$from2
  meas tran h2b when v(xdet.gate2)=$vh fall=1 td=h1b
  meas tran edge1 when v(divclk)=$vh rise=1 td=$from1
  meas tran edge2 when v(divclk)=$vh rise=2 td=$from1

  let spacing_ps = (((h2a - h1a) + (h2b - h1b))/2 - 5n)*1e12
  let cycles = (edge2 - edge1)/$period
  echo spacing{$n}_ps = $&spacing_ps
  echo cycles{$n} = $&cycles
  if abs(spacing_ps) > abs($worst)
    set worst = "$&spacing_ps"
  end
end

echo "spacing_error_ps = $worst"
.endc
.end
