.subckt duty_sensor v3 v4 vmid clk dcmp vdd vss

* bias, about 3.3 uA into the diode and 13 uA in the tail
* the loads below are the same material, so the output level holds over the res corners
xrb vdd nb vss sky130_fd_pr__res_high_po w=0.35 l=324
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnt tail nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* static preamp on the held samples themselves
* no clock reaches these gates, and the latch's kick lands on sp and sn, whose 74 kohm loads clear
* it within a few nanoseconds, so the held samples see only a fixed gate load and the sensor keeps
* no state from one cycle to the next. An rc in front, as the window sensors have, could not
* settle within the logic's 0.5 us wait without loading v3 and v4 or taking the latch's kick.
xa3 sn v3 tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa4 sn v4 tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1 sp vmid tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 sp vmid tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.5 v drop, so sp and sn sit near 1.2 v, inside the comparator's input range
xla vdd sn vss sky130_fd_pr__res_high_po w=0.35 l=80
xlb vdd sp vss sky130_fd_pr__res_high_po w=0.35 l=80
cw_sn sn vss 3f
cw_sp sp vss 3f

* the preamp inverts, so its v3 side drives the comparator's negative inputs
xcmp sp sp sn sn clk dcmp vdd vss comparator
.ends duty_sensor
