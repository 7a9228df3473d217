.subckt loop_filter vctrl park vpark vdd vss

* zero
* same material and width as the gm_stage degeneration, so gm times r holds over corners
* l 17.5 rather than 19.1 since the duty sensor no longer loads the held samples, which had
* hidden 8% of the detector's gain
xr vctrl vz vss sky130_fd_pr__res_high_po w=0.35 l=17.5
xcz1 vz vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xcz2 vz vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xcz3 vz vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xcz4 vz vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xcz5 vz vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* pole
* 0.25 pF on vctrl with the switch and wiring, for the phase margin at the top of the gain spread
xcp vctrl vss sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1

* park switch
* wide for vpark settling into cz, about 19 pA off leakage at 105 C (mostly the pfet junction)
xip parkb park vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin parkb park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn vpark park vctrl vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsp vpark parkb vctrl vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

cw_vctrl vctrl vss 20f
.ends loop_filter
