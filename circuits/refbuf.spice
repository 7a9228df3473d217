.subckt refbuf xin en dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 vx refclk ib_ref vdd vss

* enable
xm_enp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_enn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* current references
xm_dn ib_ref ib_ref dns vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_dns dns en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_offn ib_ref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_bn ib_ref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* slope current, ib_ref share
* two copies of the diode in series take 0.45 to 0.49 of ib_ref at every corner and temperature,
* where a single narrow device moved from 0.35 at ss_hot to 0.55 at ff_cold
xm_mna vbp ib_ref mn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_mnb mn1 ib_ref mns vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_mns mns en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slope current, vgs over resistor share
* falls with temperature against the rise of ib_ref
* short lvt sense device at about 1 uA: its low vgs keeps the follower's source below vbp, and a
* short device's threshold moves with the process against the resistor's corner
xm_vg vgd vgs vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
* near -40 c the follower's drain sits only about 0.1 v above its source, and vgd rises to hold the current
xm_vf vbp vgd vgs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr_vg vgs vss vss sky130_fd_pr__res_high_po w=1 l=112
xm_vb vgd vbp vbs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_vbs vbs enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_offv vgd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* halves the slope stage's kick on vgd, which reaches it through vbp
xc_vg vgd vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* slope-stage mirrors
* series switches are one finger of the slope stage's, so the 1:19 ratio holds
xm_dp vbp vbp dps vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_dps dps enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_offp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 10% wider than its diode, trimmed for the falling slope of vx at tt
xm_pn vbn vbp pns vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.25 ad=0.638 as=0.638 pd=4.98 ps=4.98
xm_pns pns enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xm_dnn vbn vbn nns vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_nns nns en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_offb vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mirror gates held against the slope stage's kick
xc_bnn vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc_bp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* input coupling and bias
* the bias follows a dtrim step through this rc, about 80 ns at ss_hot, so that the duty settles
* within the logic's 0.5 us wait; at l 150 it took 0.22 us and left 1.8 codes after the first step
xc_in xin nin sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xr_bias vrep nin vss sky130_fd_pr__res_high_po w=0.35 l=50
cw_xin xin vss 20f

* replica of the first inverter
xm_rp vrep vrep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_rn vrep vrep sr vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_rf sr en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* duty trim, dtrim units steered into vrep and 32 sunk
* units at l 15 for matching, because the carry into dtrim5 sets 32 units against 31
xm_mt vbt ib_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dt vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=20
xm_offt vbt en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_pt vbu vbt vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10
xm_du vbu vbu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10
xm_tsnk vrep vbu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
* an unselected unit is dumped to ground rather than cut off, so its drain stays near vrep and
* a code step, or a code alternating every cycle, moves no stored charge into vrep
* switches widen with the bit, because at ss_hot a minimum switch dropped 0.65 V at 32 units
* and put them in triode, so the carry into dtrim5 went backwards
xm_tu0 tk0 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ts0 tk0 dtrim0 vrep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_tg0 tk0 dtrim0 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_tu1 tk1 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xm_ts1 tk1 dtrim1 vrep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_tg1 tk1 dtrim1 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_tu2 tk2 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xm_ts2 tk2 dtrim2 vrep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_tg2 tk2 dtrim2 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_tu3 tk3 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xm_ts3 tk3 dtrim3 vrep vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_tg3 tk3 dtrim3 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_tu4 tk4 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xm_ts4 tk4 dtrim4 vrep vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_tg4 tk4 dtrim4 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_tu5 tk5 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
xm_ts5 tk5 dtrim5 vrep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_tg5 tk5 dtrim5 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first inverter
xm_1p n1 nin vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm_1n n1 nin s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm_1f s1 en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cw_n1 n1 vss 2f

* gain and gating
xm_2pa n2m enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_2pb n2 n1 n2m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_2na n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_2nb n2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_3p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xm_3n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
cw_n3 n3 vss 3f

* slope stage, 19 units of the slope current each way
xm_swp sp n3 vdd vdd sky130_fd_pr__pfet_01v8 w=38 l=0.15 nf=19 ad=11.02 as=11.02 pd=87.02 ps=87.02
xm_sp vx vbp sp vdd sky130_fd_pr__pfet_01v8 w=38 l=0.25 nf=19 ad=11.02 as=11.02 pd=87.02 ps=87.02
xm_sn vx vbn sn vss sky130_fd_pr__nfet_01v8 w=19 l=0.25 nf=19 ad=5.51 as=5.51 pd=49.02 ps=49.02
xm_swn sn n3 vss vss sky130_fd_pr__nfet_01v8 w=19 l=0.15 nf=19 ad=5.51 as=5.51 pd=49.02 ps=49.02
xm_xoff vx enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_vx vx vss 20f

* refclk
xm_cp refclk n3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_cn refclk n3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_refclk refclk vss 10f
.ends refbuf
