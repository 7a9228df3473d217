* a 1.8 V device that lost its bulk
.subckt detector vx div ck ckb odd phi2 phi2b phi1 early_out v3 v4 vdd vss
xma out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xmb out in vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends detector
