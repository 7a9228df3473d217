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
* half of xsf, so that the release leaves no charge on ibf to settle through the filter's 2.7 us
xsd ibf enbuf ibf vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* long, because its own flicker noise passes the filter
xbf pbias ibf vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2

* bank plate hold bias
* about 2.6% of ib_ring (1.1 uA at tt) into 16 minimum holds in parallel, so that each minimum hold
* carries about 70 nA at tt while its plate is high; unit 0's hold then costs it about a fiftieth of its
* reactance at 600 MHz, and the others less; wider holds on units 3 and 4 would re-centre their plates
* sooner after the release but cost band 0 a percent at ss_hot
* l of 0.5 um on the holds and their replica keeps their current flat with the plate's voltage
xhm hmir ibf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2
xhp hmir hmir vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhq vhold hmir vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr vhold vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
xch vhold vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cw_vhold vhold vss 5f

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
* the force devices are folded in two, which halves their drain on the stage outputs and pays for
* the bank's wider switches at band 0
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
xfa1 a1 enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29 m=2
xfb1 b1 enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=2.29 ps=2.29 m=2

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
xfa2 a2 enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=2.29 ps=2.29 m=2
xfb2 b2 enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29 m=2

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
xfa3 a3 enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29 m=2
xfb3 b3 enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=2.29 ps=2.29 m=2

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
xfa4 a4 enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=2.29 ps=2.29 m=2
xfb4 b4 enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29 m=2

* band bank
* unit 0 is a half-size unit, so that its off state leaves no series pair on the node
* each plate has a minimum hold device in weak inversion on vhold beside its switch; while the unit is off
* the hold sinks a few tens of nA while the plate is high and conducts harder once the plate dips
* below vss, so the plate rides from about -0.07 V to its node's swing and never floats
* the switches are folded in two, with the plate on the shared drain, and are wide enough that an on
* plate bounces less than 50 mV, which keeps the switch's gate-drain voltage under 1.95 V at ff_cold
xa1c0 a1 a1c0 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xa1s0 a1c0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xa1h0 a1c0 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa1c1 a1 a1c1 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xa1s1 a1c1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.087 pd=0.89 ps=0.89 m=2
xa1h1 a1c1 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa1c2 a1 a1c2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=2
xa1s2 a1c2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.160 as=0.160 pd=1.39 ps=1.39 m=2
xa1h2 a1c2 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa1c3 a1 a1c3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=4
xa1s3 a1c3 band3 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.304 as=0.304 pd=2.39 ps=2.39 m=2
xa1h3 a1c3 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa1c4 a1 a1c4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=8
xa1s4 a1c4 band4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.580 as=0.580 pd=4.29 ps=4.29 m=2
xa1h4 a1c4 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1c0 b1 b1c0 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xb1s0 b1c0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xb1h0 b1c0 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1c1 b1 b1c1 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xb1s1 b1c1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.087 pd=0.89 ps=0.89 m=2
xb1h1 b1c1 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1c2 b1 b1c2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=2
xb1s2 b1c2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.160 as=0.160 pd=1.39 ps=1.39 m=2
xb1h2 b1c2 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1c3 b1 b1c3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=4
xb1s3 b1c3 band3 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.304 as=0.304 pd=2.39 ps=2.39 m=2
xb1h3 b1c3 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1c4 b1 b1c4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=8
xb1s4 b1c4 band4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.580 as=0.580 pd=4.29 ps=4.29 m=2
xb1h4 b1c4 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa2c0 a2 a2c0 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xa2s0 a2c0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xa2h0 a2c0 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa2c1 a2 a2c1 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xa2s1 a2c1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.087 pd=0.89 ps=0.89 m=2
xa2h1 a2c1 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa2c2 a2 a2c2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=2
xa2s2 a2c2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.160 as=0.160 pd=1.39 ps=1.39 m=2
xa2h2 a2c2 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa2c3 a2 a2c3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=4
xa2s3 a2c3 band3 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.304 as=0.304 pd=2.39 ps=2.39 m=2
xa2h3 a2c3 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa2c4 a2 a2c4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=8
xa2s4 a2c4 band4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.580 as=0.580 pd=4.29 ps=4.29 m=2
xa2h4 a2c4 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2c0 b2 b2c0 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xb2s0 b2c0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xb2h0 b2c0 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2c1 b2 b2c1 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xb2s1 b2c1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.087 pd=0.89 ps=0.89 m=2
xb2h1 b2c1 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2c2 b2 b2c2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=2
xb2s2 b2c2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.160 as=0.160 pd=1.39 ps=1.39 m=2
xb2h2 b2c2 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2c3 b2 b2c3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=4
xb2s3 b2c3 band3 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.304 as=0.304 pd=2.39 ps=2.39 m=2
xb2h3 b2c3 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2c4 b2 b2c4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=8
xb2s4 b2c4 band4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.580 as=0.580 pd=4.29 ps=4.29 m=2
xb2h4 b2c4 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa3c0 a3 a3c0 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xa3s0 a3c0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xa3h0 a3c0 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa3c1 a3 a3c1 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xa3s1 a3c1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.087 pd=0.89 ps=0.89 m=2
xa3h1 a3c1 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa3c2 a3 a3c2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=2
xa3s2 a3c2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.160 as=0.160 pd=1.39 ps=1.39 m=2
xa3h2 a3c2 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa3c3 a3 a3c3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=4
xa3s3 a3c3 band3 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.304 as=0.304 pd=2.39 ps=2.39 m=2
xa3h3 a3c3 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa3c4 a3 a3c4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=8
xa3s4 a3c4 band4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.580 as=0.580 pd=4.29 ps=4.29 m=2
xa3h4 a3c4 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb3c0 b3 b3c0 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xb3s0 b3c0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xb3h0 b3c0 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb3c1 b3 b3c1 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xb3s1 b3c1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.087 pd=0.89 ps=0.89 m=2
xb3h1 b3c1 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb3c2 b3 b3c2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=2
xb3s2 b3c2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.160 as=0.160 pd=1.39 ps=1.39 m=2
xb3h2 b3c2 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb3c3 b3 b3c3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=4
xb3s3 b3c3 band3 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.304 as=0.304 pd=2.39 ps=2.39 m=2
xb3h3 b3c3 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb3c4 b3 b3c4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=8
xb3s4 b3c4 band4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.580 as=0.580 pd=4.29 ps=4.29 m=2
xb3h4 b3c4 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa4c0 a4 a4c0 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xa4s0 a4c0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xa4h0 a4c0 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa4c1 a4 a4c1 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xa4s1 a4c1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.087 pd=0.89 ps=0.89 m=2
xa4h1 a4c1 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa4c2 a4 a4c2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=2
xa4s2 a4c2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.160 as=0.160 pd=1.39 ps=1.39 m=2
xa4h2 a4c2 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa4c3 a4 a4c3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=4
xa4s3 a4c3 band3 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.304 as=0.304 pd=2.39 ps=2.39 m=2
xa4h3 a4c3 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa4c4 a4 a4c4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=8
xa4s4 a4c4 band4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.580 as=0.580 pd=4.29 ps=4.29 m=2
xa4h4 a4c4 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb4c0 b4 b4c0 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xb4s0 b4c0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xb4h0 b4c0 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb4c1 b4 b4c1 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xb4s1 b4c1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.087 pd=0.89 ps=0.89 m=2
xb4h1 b4c1 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb4c2 b4 b4c2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=2
xb4s2 b4c2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.160 as=0.160 pd=1.39 ps=1.39 m=2
xb4h2 b4c2 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb4c3 b4 b4c3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=4
xb4s3 b4c3 band3 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.304 as=0.304 pd=2.39 ps=2.39 m=2
xb4h3 b4c3 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb4c4 b4 b4c4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=8
xb4s4 b4c4 band4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.580 as=0.580 pd=4.29 ps=4.29 m=2
xb4h4 b4c4 vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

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
.ends ring
