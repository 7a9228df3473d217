.subckt ring vctrl band4 band3 band2 band1 band0 en ib_ring ck ckb p0 p90 vdd vss

* enable
xe1p en1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1n en1 en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xe2p enbuf en1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xe2n enbuf en1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xe3p enb enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xe3n enb enbuf vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fixed current, filtered
* the loop leaves the bias block's ib_ring noise near and above its bandwidth, so about 0.5 Mohm
* and 5 pF (2.7 us at tt) filter it, which also turns an itrim step into a slow ramp
* xsf shorts the filter while en is low, so that it settles with the bias before the band search
xbd ib_ring ib_ring vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrf ib_ring ibf vss sky130_fd_pr__res_high_po w=0.35 l=520
xcf ibf vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4
xsf ib_ring enb ibf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long, because its own flicker noise passes the filter
xbf pbias ibf vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2

* vctrl converter and tail bias
* the tails stay on while en is low, so release puts no kick on pbias and nbias
* the pbias and nbias branches carry a twelfth of the tails' current, not a twenty-fourth,
* because their own flicker noise is common to every stage
xbv pbias vctrl vsrc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xrv vsrc vss vss sky130_fd_pr__res_high_po w=0.5 l=6 m=2
xbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xbm nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xbn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cw_pbias pbias vss 10f
cw_nbias nbias vss 10f

* stage 1
* en low sets a1 b2 a3 b4 high and the other sides low, one edge short of a running ring
* stages 1 and 3 carry the larger keepers that make a state with equal outputs collapse
* the keepers alternate stage by stage, which keeps p0 to p90 at a quarter period
xt1p vp1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24
xt1n vn1 nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=24
xa1p a1 b4 vp1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xa1n a1 b4 vn1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb1p b1 a4 vp1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xb1n b1 a4 vn1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xka1p a1 b1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xka1n a1 b1 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.3 ad=1.044 as=1.044 pd=7.78 ps=7.78
xkb1p b1 a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xkb1n b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.3 ad=1.044 as=1.044 pd=7.78 ps=7.78
xfa1 a1 enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb1 b1 enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage 2
xt2p vp2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24
xt2n vn2 nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=24
xa2p a2 a1 vp2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xa2n a2 a1 vn2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb2p b2 b1 vp2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xb2n b2 b1 vn2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xka2p a2 b2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.4 l=0.35 ad=0.986 as=0.986 pd=7.38 ps=7.38
xka2n a2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.3 ad=0.464 as=0.464 pd=3.78 ps=3.78
xkb2p b2 a2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.4 l=0.35 ad=0.986 as=0.986 pd=7.38 ps=7.38
xkb2n b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.3 ad=0.464 as=0.464 pd=3.78 ps=3.78
xfa2 a2 enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb2 b2 enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* stage 3
xt3p vp3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24
xt3n vn3 nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=24
xa3p a3 a2 vp3 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xa3n a3 a2 vn3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb3p b3 b2 vp3 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xb3n b3 b2 vn3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xka3p a3 b3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xka3n a3 b3 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.3 ad=1.044 as=1.044 pd=7.78 ps=7.78
xkb3p b3 a3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xkb3n b3 a3 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.3 ad=1.044 as=1.044 pd=7.78 ps=7.78
xfa3 a3 enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb3 b3 enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage 4
xt4p vp4 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24
xt4n vn4 nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=24
xa4p a4 a3 vp4 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xa4n a4 a3 vn4 vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb4p b4 b3 vp4 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xb4n b4 b3 vn4 vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xka4p a4 b4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.4 l=0.35 ad=0.986 as=0.986 pd=7.38 ps=7.38
xka4n a4 b4 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.3 ad=0.464 as=0.464 pd=3.78 ps=3.78
xkb4p b4 a4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.4 l=0.35 ad=0.986 as=0.986 pd=7.38 ps=7.38
xkb4n b4 a4 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.3 ad=0.464 as=0.464 pd=3.78 ps=3.78
xfa4 a4 enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb4 b4 enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* band bank
* the lsb switch shorts the lower of two units in series, for a half-unit step
* an off unit's plate is held on a hold line through xhigh_po, so that it follows the node's swing
* inside the rails and the switch junction never clamps it; each hold is 33/(w c) of its unit at
* 600 MHz at ff_cold, its lowest corner, and settles the plate in about 15 ns; xhigh_po carries a
* sixth of high_po's capacitance for the same resistance; the holds of units 0 to 3 are split in two,
* which halves the capacitance that the kit's model puts on the plate
xa1c0a a1 a1c0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xa1c0b a1c0 vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xa1s0 a1c0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa1r0a a1c0 a1m0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xa1r0b a1m0 ha0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xa1c1 a1 a1c1 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xa1s1 a1c1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa1r1a a1c1 a1m1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xa1r1b a1m1 ha1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xa1c2 a1 a1c2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=2
xa1s2 a1c2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xa1r2a a1c2 a1m2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=49
xa1r2b a1m2 ha2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=49
xa1c3 a1 a1c3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=4
xa1s3 a1c3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
xa1r3a a1c3 a1m3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25
xa1r3b a1m3 ha3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=24
xa1c4 a1 a1c4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=8
xa1s4 a1c4 band4 vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
xa1r4 a1c4 ha4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25
xb1c0a b1 b1c0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xb1c0b b1c0 vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xb1s0 b1c0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1r0a b1c0 b1m0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xb1r0b b1m0 hb0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xb1c1 b1 b1c1 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xb1s1 b1c1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1r1a b1c1 b1m1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xb1r1b b1m1 hb1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xb1c2 b1 b1c2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=2
xb1s2 b1c2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb1r2a b1c2 b1m2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=49
xb1r2b b1m2 hb2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=49
xb1c3 b1 b1c3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=4
xb1s3 b1c3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
xb1r3a b1c3 b1m3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25
xb1r3b b1m3 hb3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=24
xb1c4 b1 b1c4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=8
xb1s4 b1c4 band4 vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
xb1r4 b1c4 hb4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25
xa2c0a a2 a2c0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xa2c0b a2c0 vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xa2s0 a2c0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa2r0a a2c0 a2m0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xa2r0b a2m0 hl0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xa2c1 a2 a2c1 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xa2s1 a2c1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa2r1a a2c1 a2m1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xa2r1b a2m1 hl1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xa2c2 a2 a2c2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=2
xa2s2 a2c2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xa2r2a a2c2 a2m2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=49
xa2r2b a2m2 hl2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=49
xa2c3 a2 a2c3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=4
xa2s3 a2c3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
xa2r3a a2c3 a2m3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25
xa2r3b a2m3 hl3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=24
xa2c4 a2 a2c4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=8
xa2s4 a2c4 band4 vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
xa2r4 a2c4 hl4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25
xb2c0a b2 b2c0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xb2c0b b2c0 vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xb2s0 b2c0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2r0a b2c0 b2m0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xb2r0b b2m0 hh0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xb2c1 b2 b2c1 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xb2s1 b2c1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2r1a b2c1 b2m1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xb2r1b b2m1 hh1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xb2c2 b2 b2c2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=2
xb2s2 b2c2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb2r2a b2c2 b2m2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=49
xb2r2b b2m2 hh2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=49
xb2c3 b2 b2c3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=4
xb2s3 b2c3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
xb2r3a b2c3 b2m3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25
xb2r3b b2m3 hh3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=24
xb2c4 b2 b2c4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=8
xb2s4 b2c4 band4 vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
xb2r4 b2c4 hh4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25
xa3c0a a3 a3c0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xa3c0b a3c0 vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xa3s0 a3c0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa3r0a a3c0 a3m0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xa3r0b a3m0 hh0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xa3c1 a3 a3c1 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xa3s1 a3c1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa3r1a a3c1 a3m1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xa3r1b a3m1 hh1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xa3c2 a3 a3c2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=2
xa3s2 a3c2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xa3r2a a3c2 a3m2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=49
xa3r2b a3m2 hh2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=49
xa3c3 a3 a3c3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=4
xa3s3 a3c3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
xa3r3a a3c3 a3m3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25
xa3r3b a3m3 hh3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=24
xa3c4 a3 a3c4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=8
xa3s4 a3c4 band4 vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
xa3r4 a3c4 hh4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25
xb3c0a b3 b3c0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xb3c0b b3c0 vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xb3s0 b3c0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb3r0a b3c0 b3m0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xb3r0b b3m0 hl0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xb3c1 b3 b3c1 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xb3s1 b3c1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb3r1a b3c1 b3m1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xb3r1b b3m1 hl1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xb3c2 b3 b3c2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=2
xb3s2 b3c2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb3r2a b3c2 b3m2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=49
xb3r2b b3m2 hl2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=49
xb3c3 b3 b3c3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=4
xb3s3 b3c3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
xb3r3a b3c3 b3m3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25
xb3r3b b3m3 hl3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=24
xb3c4 b3 b3c4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=8
xb3s4 b3c4 band4 vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
xb3r4 b3c4 hl4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25
xa4c0a a4 a4c0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xa4c0b a4c0 vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xa4s0 a4c0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa4r0a a4c0 a4m0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xa4r0b a4m0 hl0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xa4c1 a4 a4c1 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xa4s1 a4c1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa4r1a a4c1 a4m1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xa4r1b a4m1 hl1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xa4c2 a4 a4c2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=2
xa4s2 a4c2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xa4r2a a4c2 a4m2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=49
xa4r2b a4m2 hl2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=49
xa4c3 a4 a4c3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=4
xa4s3 a4c3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
xa4r3a a4c3 a4m3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25
xa4r3b a4m3 hl3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=24
xa4c4 a4 a4c4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=8
xa4s4 a4c4 band4 vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
xa4r4 a4c4 hl4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25
xb4c0a b4 b4c0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xb4c0b b4c0 vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xb4s0 b4c0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb4r0a b4c0 b4m0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xb4r0b b4m0 hh0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xb4c1 b4 b4c1 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xb4s1 b4c1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb4r1a b4c1 b4m1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xb4r1b b4m1 hh1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=98
xb4c2 b4 b4c2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=2
xb4s2 b4c2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb4r2a b4c2 b4m2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=49
xb4r2b b4m2 hh2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=49
xb4c3 b4 b4c3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=4
xb4s3 b4c3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
xb4r3a b4c3 b4m3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25
xb4r3b b4m3 hh3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=24
xb4c4 b4 b4c4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=8
xb4s4 b4c4 band4 vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
xb4r4 b4c4 hh4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25

* hold levels
* hmid is half of vdd, which leaves about 20 mV to the rails at ss_hot and ff_cold with the plates
* of the big units swinging 0.95 to 0.99 of their node; hhi is the level for the nodes that en low
* holds at vdd, a little under it because the node overshoots vdd by 60 to 70 mV after the release
xrl1 vdd hhi vss sky130_fd_pr__res_xhigh_po w=0.35 l=0.72
xrl2 hhi hmid vss sky130_fd_pr__res_xhigh_po w=0.35 l=6.05
xrl3 hmid hlo vss sky130_fd_pr__res_xhigh_po w=0.35 l=6.4
xrl4 hlo vss vss sky130_fd_pr__res_high_po w=0.35 l=2.04
xcm hmid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* hold lines
* a line is at hmid while its bit is off and en is high, and at vss while its bit is on, so that an
* on plate draws no current; while en is low each line sits where en leaves its nodes (hh: b2 a3 b4
* near vdd, hl: a2 b3 a4 at vss, ha: a1, hb: b1), so that no plate leaves the rails at the release
* a1 and b1 fight their force devices while en is low, and their level moves with vctrl and the corner,
* so their lines take it from the node itself through one small switch each
xhhr hhrun enb hmid vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xhhv hhrun enbuf hhi vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhar harun enb hmid vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xhav harun enbuf a1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhlr hlrun enb hmid vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xhbr hbrun enb hmid vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xhbv hbtie enb b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrbt hbtie vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=27
xhh0p hh0 band0 hhrun vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhh0n hh0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xha0p ha0 band0 harun vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xha0n ha0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhl0p hl0 band0 hlrun vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhl0n hl0 band0 hl0s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhl0s hl0s enbuf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhl0e hl0 enb hlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhb0p hb0 band0 hbrun vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhb0n hb0 band0 hb0s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhb0s hb0s enbuf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhb0e hb0 enb hbtie vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhh1p hh1 band1 hhrun vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhh1n hh1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xha1p ha1 band1 harun vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xha1n ha1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhl1p hl1 band1 hlrun vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhl1n hl1 band1 hl1s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhl1s hl1s enbuf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhl1e hl1 enb hlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhb1p hb1 band1 hbrun vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhb1n hb1 band1 hb1s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhb1s hb1s enbuf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhb1e hb1 enb hbtie vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhh2p hh2 band2 hhrun vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhh2n hh2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xha2p ha2 band2 harun vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xha2n ha2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhl2p hl2 band2 hlrun vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhl2n hl2 band2 hl2s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhl2s hl2s enbuf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhl2e hl2 enb hlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhb2p hb2 band2 hbrun vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhb2n hb2 band2 hb2s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhb2s hb2s enbuf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhb2e hb2 enb hbtie vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhh3p hh3 band3 hhrun vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhh3n hh3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xha3p ha3 band3 harun vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xha3n ha3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhl3p hl3 band3 hlrun vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhl3n hl3 band3 hl3s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhl3s hl3s enbuf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhl3e hl3 enb hlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhb3p hb3 band3 hbrun vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhb3n hb3 band3 hb3s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhb3s hb3s enbuf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhb3e hb3 enb hbtie vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhh4p hh4 band4 hhrun vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhh4n hh4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xha4p ha4 band4 harun vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xha4n ha4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhl4p hl4 band4 hlrun vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhl4n hl4 band4 hl4s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhl4s hl4s enbuf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhl4e hl4 enb hlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhb4p hb4 band4 hbrun vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhb4n hb4 band4 hb4s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhb4s hb4s enbuf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhb4e hb4 enb hbtie vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* taps
* the stage 1 and 3 taps, which make p0 and p90, are twice the width, because their slow input edges
* turn the taps' mismatch into skew; b1 and b3 keep the load of both sides alike
xa1tp p0 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa1tn p0 a1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1tp b1t b1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1tn b1t b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2tp a2t a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2tn a2t a2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2tp b2t b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2tn b2t b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa3tp p90 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa3tn p90 a3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3tp b3t b3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb3tn b3t b3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa4tp a4t a4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa4tn a4t a4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4tp b4t b4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb4tn b4t b4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ck buffers
xckp ck a2t vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xckn ck a2t vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckbp ckb b2t vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xckbn ckb b2t vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cw_a1 a1 vss 5f
cw_b1 b1 vss 5f
cw_a2 a2 vss 5f
cw_b2 b2 vss 5f
cw_a3 a3 vss 5f
cw_b3 b3 vss 5f
cw_a4 a4 vss 5f
cw_b4 b4 vss 5f
cw_ck ck vss 20f
cw_ckb ckb vss 20f
cw_p0 p0 vss 10f
cw_p90 p90 vss 10f
cw_hmid hmid vss 5f
cw_hh0 hh0 vss 2f
cw_hl0 hl0 vss 2f
cw_ha0 ha0 vss 2f
cw_hb0 hb0 vss 2f
cw_hh1 hh1 vss 2f
cw_hl1 hl1 vss 2f
cw_ha1 ha1 vss 2f
cw_hb1 hb1 vss 2f
cw_hh2 hh2 vss 2f
cw_hl2 hl2 vss 2f
cw_ha2 ha2 vss 2f
cw_hb2 hb2 vss 2f
cw_hh3 hh3 vss 2f
cw_hl3 hl3 vss 2f
cw_ha3 ha3 vss 2f
cw_hb3 hb3 vss 2f
cw_hh4 hh4 vss 2f
cw_hl4 hl4 vss 2f
cw_ha4 ha4 vss 2f
cw_hb4 hb4 vss 2f
.ends ring
