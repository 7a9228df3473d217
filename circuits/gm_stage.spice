.subckt gm_stage v3 v4 gtrim4 gtrim3 gtrim2 gtrim1 gtrim0 iout ib_gm vdd vss

* tail and cascode bias
* large tails in weak inversion: their mismatch reaches the output in full
xmb ib_gm ib_gm vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 m=5 mult=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmt1 s1 ib_gm vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmt2 s2 ib_gm vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmcb vcp ib_gm vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpcb vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpnb vcn vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncb vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58

* input pair
* short lvt in weak inversion: holds the tails in saturation at 0.5 V common mode with about 23 fF on each sample
xm1 d1 v3 s1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2 d2 v4 s2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
* sets gm: same material and width as the loop filter resistor, so gm times R holds over corners
* 0.35 V across it at 1 uA: more would raise the offset, which mirror mismatch gives as a share of i/gm
xrs s1 s2 vss sky130_fd_pr__res_high_po w=0.35 l=380
* zero for the pole of the 403 units on each diode node: 50 fF leaves at most 6.4 degrees of lag at 2.7 MHz
xcs s1 s2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cw_s1 s1 vss 1f
cw_s2 s2 vss 1f

* low common-mode pair
* xqs takes its tail above about 0.45 V, so it only keeps the sign of iout while both samples sit near vss
xmpa pb ib_gm vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xppa pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xppt pt pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq1 n3 v3 pt vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xq2 n4 v4 pt vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqs vss vcn pt vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xf3 n3 n3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf3m d2 n3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf4 n4 n4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf4m d1 n4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fine bit inverters
xi0p g0b gtrim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi0n g0b gtrim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p g1b gtrim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1n g1b gtrim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* side 1 load, mirrored out as source current
* gm goes with outputs over diode: outputs of 28 + 2 gtrim0 + 4 gtrim1 units against a diode of 60 units
* times 1.297 for each of gtrim2, 2 gtrim3 and 4 gtrim4 that is low, 60 to 369 units
* the diode groups hang on a tree of switches, so a group conducts only while all its bits are low,
* and each floating drain is held at vdd by its own units
* 1.297 a code, above the 1.267 of even steps, because the units' drain-induced shift compresses the ratio
* by about 0.89 in log, and the fine units come out 0.93 of their count for the same reason
* units of w 0.5, l 0.5 hold the 403 units on a diode node to about 100 um2 of gate
* mult repeats m because the kit draws one mismatch an instance, scaled by mult
xpd1 d1m d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 m=60 mult=60 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd1a2 d1a2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 m=18 mult=18 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsd1a2 d1a2 gtrim2 d1m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd1a3 d1a3 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 m=41 mult=41 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsd1a3 d1a3 gtrim3 d1m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd1a23 d1a23 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 m=12 mult=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsd1a23 d1a23 gtrim2 d1a3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd1a4 d1a4 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 m=110 mult=110 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsd1a4 d1a4 gtrim4 d1m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd1a24 d1a24 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 m=32 mult=32 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsd1a24 d1a24 gtrim2 d1a4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd1a34 d1a34 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 m=74 mult=74 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsd1a34 d1a34 gtrim3 d1a4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd1a234 d1a234 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 m=22 mult=22 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsd1a234 d1a234 gtrim2 d1a34 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo1 c1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 m=28 mult=28 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpo1a o1a d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xso1a o1a g0b c1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo1b o1b d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xso1b o1b g1b c1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcd1 d1 vcp d1m vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc1 iout vcp c1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* side 2 load, mirrored twice to sink from the output
xpd2 d2m d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 m=60 mult=60 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd2a2 d2a2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 m=18 mult=18 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsd2a2 d2a2 gtrim2 d2m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2a3 d2a3 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 m=41 mult=41 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsd2a3 d2a3 gtrim3 d2m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2a23 d2a23 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 m=12 mult=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsd2a23 d2a23 gtrim2 d2a3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2a4 d2a4 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 m=110 mult=110 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsd2a4 d2a4 gtrim4 d2m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2a24 d2a24 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 m=32 mult=32 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsd2a24 d2a24 gtrim2 d2a4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2a34 d2a34 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 m=74 mult=74 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsd2a34 d2a34 gtrim3 d2a4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2a234 d2a234 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 m=22 mult=22 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsd2a234 d2a234 gtrim2 d2a34 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo2 c2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 m=28 mult=28 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpo2a o2a d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xso2a o2a g0b c2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo2b o2b d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xso2b o2b g1b c2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcd2 d2 vcp d2m vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc2 nd vcp c2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc2 nd vcn ndm vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 4 um2 each: a larger pair puts a pole below 10 MHz at code 0, where it carries 76 nA
xnd ndm nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xno nom nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnco iout vcn nom vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

cw_d1 d1 vss 10f
cw_d2 d2 vss 10f
cw_iout iout vss 10f
.ends gm_stage
