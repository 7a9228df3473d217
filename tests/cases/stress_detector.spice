* cells of a stress case
.subckt other a b vdd vss
xm9 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
.subckt detector vx div ck ckb odd phi2 phi2b phi1 early_out v3 v4 vdd vss
xma out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB out in vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=2 l=0.15 ad = 0.58 as=0.58
xmc vss boot vx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ source and drain swapped
xmt boot vdd vx vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xcb boot vx sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cw_out out vss 2f
.ends detector
