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
* sets gm: same material and width as the loop filter resistor
xrs s1 s2 vss sky130_fd_pr__res_high_po w=0.35 l=766
* zero for the mirror pole: with 148 units on each diode node the stage alone lags 5 to 9 degrees at 2.7 MHz
xcs s1 s2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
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

* trim inverters
xi0p g0b gtrim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi0n g0b gtrim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p g1b gtrim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1n g1b gtrim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p g2b gtrim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n g2b gtrim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* side 1 load, mirrored out as source current
* small mirror units: the diode nodes carry 1 uA, so their gate capacitance sets a pole
* that must sit far above the loop's 3 MHz crossover (4 um units put it near 2 MHz)
* output legs of 15 + gtrim0 + 2 gtrim1 + 4 gtrim2 units against a diode of 33, 51 (gtrim3 low), 80 (gtrim4 low)
* or 126 units (both low), so gm is a product of the two and the steps stay near 5%
* mult repeats m because the kit draws one mismatch an instance, scaled by mult: m alone gives a whole group
* the spread of a single unit
* xpd1z joins through xsd1y, so it conducts only while gtrim4 and gtrim3 are both low and no node floats
* between two open switches
xpd1 d1m d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=33 mult=33 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd1x d1x d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=18 mult=18 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsd1x d1x gtrim3 d1m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd1y d1y d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=47 mult=47 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsd1y d1y gtrim4 d1m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd1z d1z d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=28 mult=28 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsd1z d1z gtrim3 d1y vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo1 c1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=15 mult=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpo1a o1a d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xso1a o1a g0b c1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo1b o1b d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xso1b o1b g1b c1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo1c o1c d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xso1c o1c g2b c1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcd1 d1 vcp d1m vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc1 iout vcp c1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* side 2 load, mirrored twice to sink from the output
xpd2 d2m d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=33 mult=33 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd2x d2x d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=18 mult=18 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsd2x d2x gtrim3 d2m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2y d2y d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=47 mult=47 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsd2y d2y gtrim4 d2m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2z d2z d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=28 mult=28 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsd2z d2z gtrim3 d2y vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo2 c2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=15 mult=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpo2a o2a d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xso2a o2a g0b c2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo2b o2b d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xso2b o2b g1b c2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo2c o2c d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xso2c o2c g2b c2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcd2 d2 vcp d2m vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc2 nd vcp c2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc2 nd vcn ndm vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnd ndm nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xno nom nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnco iout vcn nom vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

cw_d1 d1 vss 5f
cw_d2 d2 vss 5f
cw_iout iout vss 10f
.ends gm_stage
