divider and detector, hold-instant spacing at 6, 7 and 8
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
vckp ckp 0 pulse(0 {vdd} 0.8n 40p 40p 0.79n 1.667n)
vckn ckn 0 pulse({vdd} 0 0.8n 40p 40p 0.79n 1.667n)
rckp ckp ckpin 50
rckn ckn cknin 50
xckp ckpin ckb vdd vss bench_inverter
xckn cknin ck vdd vss bench_inverter
cw_ck ck vss 20f
cw_ckb ckb vss 20f

* reference slope at 2 V/ns, placed after a first pass so that vx crosses mid-supply at the holds
vref ref 0 pulse(0 {vdd} 3n 0.9n 0.9n 4.1n 10n)
rref ref vx 50
cw_vx vx vss 15f

xdiv ck ckb ratio1 ratio0 div early odd divclk vdd vss divider
xdet vx div ck ckb odd phi2 phi2b phi1 early_out v3 v4 vdd vss detector
xnov phi1 early_out phi2 phi2b vdd vss nonoverlap

* next stages and wires
cw_div div vss 10f
cw_early early vss 5f
cw_divclk divclk vss 25f
cw_phi1 phi1 vss 10f
cw_early_out early_out vss 8f
cw_v3 v3 vss 10f
cw_v4 v4 vss 10f

.control
set num_threads=1
* gear: with trap, ff_cold at /6 stopped on a clock edge at 15.8 ns with a time step of 2.5e-24 s
* while the detector's starved delay node crept (design notes); gear ran it in less time than
* trap with the time step halved
option method=gear
let vd = @vsup[dc]
let vh = vd/2
set vd = "$&vd"
set vh = "$&vh"
set count_ok = 1
set worst = 0

foreach n 6 7 8
  if $n = 6
    set r1 = 0
    set r0 = 0
    set period = 1.66667e-9
  end
  if $n = 7
    set r1 = 0
    set r0 = $vd
    set period = 1.42857e-9
  end
  if $n = 8
    set r1 = $vd
    set r0 = 0
    set period = 1.25e-9
  end
  let width = $period/2 - 40p
  set width = "$&width"
  alter @vratio1[dc] = $r1
  alter @vratio0[dc] = $r0
  alter @vckp[pulse] = [ 0 $vd 0.8n 40p 40p $width $period ]
  alter @vckn[pulse] = [ $vd 0 0.8n 40p 40p $width $period ]
  alter @vref[pulse] = [ 0 $vd 3n 0.9n 0.9n 4.1n 10n ]

* first pass finds the phase of the holds
  tran 2p 16n
  meas tran hold when v(xdet.gate1)=$vh fall=2
  let shift = hold - 0.45n
  let delay = shift - 10n*floor(shift/10n)
  set delay = "$&delay"
  alter @vref[pulse] = [ 0 $vd $delay 0.9n 0.9n 4.1n 10n ]

* second pass, three reference cycles after start-up
  let from1 = hold - 1n
  let from2 = hold + 9n
  let from3 = hold + 19n
  set from1 = "$&from1"
  set from2 = "$&from2"
  set from3 = "$&from3"
  tran 2p 46n
  meas tran h1a when v(xdet.gate1)=$vh fall=1 td=$from1
  meas tran h2a when v(xdet.gate2)=$vh fall=1 td=h1a
  meas tran h1b when v(xdet.gate1)=$vh fall=1 td=$from2
  meas tran h2b when v(xdet.gate2)=$vh fall=1 td=h1b
  meas tran h1c when v(xdet.gate1)=$vh fall=1 td=$from3
  meas tran h2c when v(xdet.gate2)=$vh fall=1 td=h1c
  meas tran edge1 when v(divclk)=$vh rise=2
  meas tran edge3 when v(divclk)=$vh rise=4
  let spacing = ((h2a - h1a) + (h2b - h1b) + (h2c - h1c))/3 - 5n
  let spacing_ps = spacing*1e12
  let cycles = (edge3 - edge1)/(2*$period)
  echo spacing{$n}_ps = $&spacing_ps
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
