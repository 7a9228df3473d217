* cells in the form the model bench reads: port lists with continuation lines
.subckt gm_stage v3 v4 gtrim4 gtrim3 gtrim2
+ gtrim1 gtrim0 iout ib_gm vdd vss
xm1 d1 v3 s1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15
.ends gm_stage

.subckt loop_filter vctrl park vpark vdd vss
xr vctrl vz vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xcz1 vz vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
.ends loop_filter
