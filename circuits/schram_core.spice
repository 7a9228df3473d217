.subckt schram_core xin en ring_en park ratio1 ratio0 band4 band3 band2 band1 band0
+ gtrim4 gtrim3 gtrim2 gtrim1 gtrim0 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 ptrim4 ptrim3 ptrim2 ptrim1 ptrim0
+ itrim4 itrim3 itrim2 itrim1 itrim0 clk0 clk90 refclk divclk dcmp whi wlo vdd vss

* references and bias
xbias en ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 itrim4 itrim3 itrim2 itrim1 itrim0 ib_ref ib_gm ib_ring ib_cmp vmid vhi vlo vpark vdd vss bias
xref xin en dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 vx refclk ib_ref vdd vss refbuf

* oscillator and feedback
xring vctrl band4 band3 band2 band1 band0 ring_en ib_ring ck ckb p0 p90 vdd vss ring
xdiv ck ckb ratio1 ratio0 div early odd divclk vdd vss divider

* detector and filter
xdet vx div ck ckb odd phi2 phi2b phi1 early_out v3 v4 vdd vss detector
xnov phi1 early_out phi2 phi2b vdd vss nonoverlap
xgm v3 v4 gtrim4 gtrim3 gtrim2 gtrim1 gtrim0 vctrl ib_gm vdd vss gm_stage
xlf vctrl park vpark vdd vss loop_filter

* duty sensor after each transfer, window sensors once a reference cycle
* the window sensors look through an rc much slower than a cycle, so a latch's kick and its
* reset average out before they reach vctrl
xsense v3 v4 vmid phi2 dcmp vdd vss duty_sensor
xrw vctrl vctrls vss sky130_fd_pr__res_high_po w=0.35 l=215
xcw vctrls vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcmph vctrls vctrls vhi vhi refclk whi vdd vss comparator
xcmpl vlo vlo vctrls vctrls refclk wlo vdd vss comparator

* outputs
xdrv0 p0 clk0 vdd vss clock_driver
xdrv90 p90 clk90 vdd vss clock_driver

* wires between blocks
cw_vx vx vss 15f
cw_ck ck vss 20f
cw_ckb ckb vss 20f
cw_div div vss 10f
cw_phi1 phi1 vss 10f
cw_early early_out vss 8f
cw_v3 v3 vss 5f
cw_v4 v4 vss 5f
cw_vctrl vctrl vss 15f
cw_refclk refclk vss 20f
.ends schram_core
