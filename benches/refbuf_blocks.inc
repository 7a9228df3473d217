.subckt bench_inverter in out vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends bench_inverter

* crystal delay, set by the control section
.param xtal_delay=2n

vsup vdd 0 {vdd}
vcode vcode 0 {vdd}

* crystal: 100 MHz sine clipped to 0.8 Vpp, through 50 ohm
vsine sine 0 sin(0 0.6 100meg {xtal_delay} 0)
bclip clip 0 v = 0.4*tanh(v(sine)/0.4)
rsource clip xin 50

* ring clocks at 700 MHz, complementary sources through inverters
* they start a reference period late, so no hold sees the buffer's first edge from its operating point
vckp ckp 0 pulse(0 {vdd} 10.8n 40p 40p 0.674286n 1.428571n)
vckn ckn 0 pulse({vdd} 0 10.8n 40p 40p 0.674286n 1.428571n)
rckp ckp ckpin 50
rckn ckn cknin 50
xckp ckpin ckb vdd 0 bench_inverter
xckn cknin ck vdd 0 bench_inverter

* logic outputs through their output resistance: enable, /7, ptrim 10000, itrim 10000
ren vcode en 1k
rratio1 ratio1 0 1k
rratio0 vcode ratio0 1k
rp4 vcode ptrim4 1k
rp3 ptrim3 0 1k
rp2 ptrim2 0 1k
rp1 ptrim1 0 1k
rp0 ptrim0 0 1k
ri4 vcode itrim4 1k
ri3 itrim3 0 1k
ri2 itrim2 0 1k
ri1 itrim1 0 1k
ri0 itrim0 0 1k


* dtrim: reset code 100000, then the codes that the control section sets
vd5 d5 0 pulse({vdd} {vdd} 0 100p 100p 1 2)
vd4 d4 0 pulse(0 0 0 100p 100p 1 2)
vd3 d3 0 pulse(0 0 0 100p 100p 1 2)
vd2 d2 0 pulse(0 0 0 100p 100p 1 2)
vd1 d1 0 pulse(0 0 0 100p 100p 1 2)
vd0 d0 0 pulse(0 0 0 100p 100p 1 2)
rd5 d5 dtrim5 1k
rd4 d4 dtrim4 1k
rd3 d3 dtrim3 1k
rd2 d2 dtrim2 1k
rd1 d1 dtrim1 1k
rd0 d0 dtrim0 1k

* blocks as connected in the core
xbias en ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 itrim4 itrim3 itrim2 itrim1 itrim0 ib_ref ib_gm ib_ring ib_cmp vmid vhi vlo vpark vdd 0 bias
xref xin en dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 vx refclk ib_ref vdd 0 refbuf
xdiv ck ckb ratio1 ratio0 div early odd divclk vdd 0 divider
xdet vx div ck ckb odd phi2 phi2b phi1 early_out v3 v4 vdd 0 detector
xnov phi1 early_out phi2 phi2b vdd 0 nonoverlap

* duty sensor, as in the core
xsense v3 v4 vmid phi2 dcmp vdd 0 duty_sensor

* next stages: gm input pair on v3 and v4, bias consumers, logic and window comparator clocks
cgm3 v3 0 23f
cgm4 v4 0 23f
xd_ring ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd_gm ib_gm ib_gm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_cmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cl_refclk refclk 0 32f
cl_divclk divclk 0 10f
cl_dcmp dcmp 0 5f
cg_hi vhi 0 5f
cg_lo vlo 0 5f

* wires between blocks, as in the core
cw_vx vx 0 15f
cw_ck ck 0 20f
cw_ckb ckb 0 20f
cw_div div 0 10f
cw_early early 0 5f
cw_phi1 phi1 0 10f
cw_early_out early_out 0 8f
cw_v3 v3 0 5f
cw_v4 v4 0 5f
cw_refclk refclk 0 20f
cw_vpark vpark 0 20f

* divider state held for the first nanosecond, before the ring clocks start, at the operating
* point of the first run. A code's own operating point can start the divider in another state,
* which moves the holds off vx's edges, and .ic is lost where ngspice finds that point only by
* its transient fallback.
.param hold_state=0
.param s_c1_a=0
.param s_c1_outb=0
.param s_c1_e1b=0
.param s_c1_s=0
.param s_c2_a=0
.param s_c2_outb=0
.param s_c2_e1b=0
.param s_c2_s=0
.param s_c3_a=0
.param s_c3_outb=0
.param s_c3_e1b=0
.param s_c3_s=0
.param s_w1=0
.param s_w2=0
.param s_w3=0
.param s_late8b=0
bstate_c1_a xdiv.xcell1.a 0 i = hold_state*(v(xdiv.xcell1.a) - s_c1_a)*1m*u(1n - time)
bstate_c1_outb xdiv.xcell1.outb 0 i = hold_state*(v(xdiv.xcell1.outb) - s_c1_outb)*1m*u(1n - time)
bstate_c1_e1b xdiv.xcell1.e1b 0 i = hold_state*(v(xdiv.xcell1.e1b) - s_c1_e1b)*1m*u(1n - time)
bstate_c1_s xdiv.xcell1.s 0 i = hold_state*(v(xdiv.xcell1.s) - s_c1_s)*1m*u(1n - time)
bstate_c2_a xdiv.xcell2.a 0 i = hold_state*(v(xdiv.xcell2.a) - s_c2_a)*1m*u(1n - time)
bstate_c2_outb xdiv.xcell2.outb 0 i = hold_state*(v(xdiv.xcell2.outb) - s_c2_outb)*1m*u(1n - time)
bstate_c2_e1b xdiv.xcell2.e1b 0 i = hold_state*(v(xdiv.xcell2.e1b) - s_c2_e1b)*1m*u(1n - time)
bstate_c2_s xdiv.xcell2.s 0 i = hold_state*(v(xdiv.xcell2.s) - s_c2_s)*1m*u(1n - time)
bstate_c3_a xdiv.xcell3.a 0 i = hold_state*(v(xdiv.xcell3.a) - s_c3_a)*1m*u(1n - time)
bstate_c3_outb xdiv.xcell3.outb 0 i = hold_state*(v(xdiv.xcell3.outb) - s_c3_outb)*1m*u(1n - time)
bstate_c3_e1b xdiv.xcell3.e1b 0 i = hold_state*(v(xdiv.xcell3.e1b) - s_c3_e1b)*1m*u(1n - time)
bstate_c3_s xdiv.xcell3.s 0 i = hold_state*(v(xdiv.xcell3.s) - s_c3_s)*1m*u(1n - time)
bstate_w1 xdiv.w1 0 i = hold_state*(v(xdiv.w1) - s_w1)*1m*u(1n - time)
bstate_w2 xdiv.w2 0 i = hold_state*(v(xdiv.w2) - s_w2)*1m*u(1n - time)
bstate_w3 xdiv.w3 0 i = hold_state*(v(xdiv.w3) - s_w3)*1m*u(1n - time)
bstate_late8b xdiv.late8b 0 i = hold_state*(v(xdiv.late8b) - s_late8b)*1m*u(1n - time)

