.subckt detector vx div ck ckb odd phi2 phi2b phi1 early_out v3 v4 vdd vss

* clock select, the same mux and select drivers in front of both flops
* flop a's select comes from inverters with tied inputs, so that the clock couples into both selects alike
xmp1 oddb odd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn1 oddb odd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp19 oddt oddb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn19 oddt oddb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp20 fixb vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn20 fixb vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp21 fixt fixb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn21 fixt fixb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna1 clka fixb ck vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpa1 clka fixt ck vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmna2 clka fixt ckb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpa2 clka fixb ckb vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnb1 clkb oddb ck vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpb1 clkb oddt ck vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnb2 clkb oddt ckb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpb2 clkb oddb ckb vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* complementary clocks for the transmission gates, through a second mux of the same size
xmna3c clkan fixb ckb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpa3c clkan fixt ckb vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmna4c clkan fixt ck vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpa4c clkan fixb ck vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnb3c clkbn oddb ckb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpb3c clkbn oddt ckb vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnb4c clkbn oddt ck vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpb4c clkbn oddb ck vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* select loads, 25 fF each: the mux channels kick the selects on every clock edge
xcs_oddb oddb vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcs_oddt oddt vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcs_fixb fixb vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcs_fixt fixt vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* data and early copy
* 6 fF on div, whose edge from the divider went 59 mV past the rail at ff_cold
xcdiv div vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xmp2 divb div vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmn2 divb div vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xcdivb divb vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmp3 early_out divb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3 early_out divb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* retiming flops, transmission-gate master and slave, flop a on divb and flop b on div
* the held nodes (ma, mb, sa, sb) have no keepers: a static latch powered up in either state, and
* at /7 the first hold then came a reference cycle late. Each floats for half a ring period at most.
* half-size dummies and 8 fF on the held nodes keep the gates' channel charge under 50 mV past a
* rail at ff_cold
xmnfa1 divb clkan ma vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpfa1 divb clka ma vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmnda1 ma clka ma vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpda1 ma clkan ma vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xmpfa2 mna ma vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnfa2 mna ma vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnfa3 mna clka sa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpfa3 mna clkan sa vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmnda3 sa clkan sa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpda3 sa clka sa vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xmpfa4 sna sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnfa4 sna sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpfa5 qa sna vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnfa5 qa sna vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcma ma vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcmna mna vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xcsa sa vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsna sna vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xmnfb1 div clkbn mb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpfb1 div clkb mb vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmndb1 mb clkb mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpdb1 mb clkbn mb vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xmpfb2 mnb mb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnfb2 mnb mb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnfb3 mnb clkb sb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpfb3 mnb clkbn sb vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmndb3 sb clkbn sb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpdb3 sb clkb sb vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xmpfb4 snb sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnfb4 snb sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpfb5 qb snb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnfb5 qb snb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmb mb vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcmnb mnb vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xcsb sb vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsnb snb vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
* output loads slow the q edges, whose coupling otherwise lifted trk1 and trk2 past the rail
xcqa qa vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcqb qb vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* sampler phases, track (trk) and hold (hld)
* each sampler turns on a delay after flop a, to keep its booster's kick on vx off the other hold
* delay inverters, starved by long devices on the rail side
* short switches at the output, because a long switch's channel coupled the fast input edge
* onto its light output by 0.5 V
xmp14 late1 qa p14 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmq14 p14 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn14 late1 qa n14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmm14 n14 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp15 late2 late1 p15 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmq15 p15 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn15 late2 late1 n15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmm15 n15 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp16 spare1 qb p16 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmq16 p16 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn16 spare1 qb n16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmm16 n16 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* delay and stack node loads
xcl_late1 late1 vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xcl_late2 late2 vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xcl_spare1 spare1 vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xcp14 p14 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcp15 p15 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcp16 p16 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcn14 n14 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcn15 n15 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcn16 n16 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
cw_spare1 spare1 vss 2f
xmp4 n4 late1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp5 trk1 qb n4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4 trk1 qb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* thick oxide on xmn5 and xmn7: at /6 and /8 qa falls as qb rises, and late1 dipped below vss while
* trk1 rose past vdd, 1.96 V across the thin device at ff_cold
xmn5 trk1 late1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp6 n6 late2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp7 trk2 qa n6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn6 trk2 qa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn7 trk2 late2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp8 hld1 trk1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* slow hld falls: the cascode switch's channel charge otherwise pulls gate1 and gate2 below vss
xmn8 hld1 trk1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp9 hld2 trk2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmn9 hld2 trk2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* stack node and track loads
xcn4 n4 vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcn6 n6 vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xctrk1 trk1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xctrk2 trk2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* phi1 rises with flop a and falls with flop b
* hld1 on the rail side, and a clamp from n10 to phi1 while hld1 is high: with hld1's fast rise
* on the output device, phi1 went 75 mV past the rail at ff_cold
xmp10 n10 hld1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp11 phi1 trk2 n10 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn10 phi1 trk2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn11 phi1 hld1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn10c n10 hld1 phi1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* load balance for trk1 and hld2
xmp12 n12 hld2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp13 spare2 trk1 n12 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn12 spare2 trk1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn13 spare2 hld2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn12c n12 hld2 spare2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_spare2 spare2 vss 10f
* phi1, its copy and their stack nodes, against the hld edges' coupling
xcn10 n10 vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcn12 n12 vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcphi1 phi1 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcspare2 spare2 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* booster and sampler s1, vx onto c1 while trk1 is high
* thick oxide on top1, gate1, bot1 and ctl1, all but the sampler: top1 and gate1 reach
* vx + vdd, and with thin devices bot1 and ctl1 fell 0.5 V below vss as the boost started
xmnc1 bot1 hld1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmpc1 top1 gate1 vdd top1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd1 gate1 ctl1 top1 top1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd1 vx gate1 bot1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 16 um cascode, twice the thin one it replaces, for its weaker drive at l=0.5
xmne1 gate1 vdd casc1 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmnf1 casc1 hld1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmpg1 ctl1 trk1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmng1 ctl1 trk1 bot1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 200 fF, so that the boost still clears the thick bottom-plate switch's threshold with its body effect at ss_hot
xcb1 top1 bot1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 8 um: tracking lag near 25 ps, so rising and falling samples lag alike
xmns1 vx gate1 c1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmnx1 c1 hld1 c1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* booster and sampler s2, vx onto c2 while trk2 is high
* thick oxide on top2, gate2, bot2 and ctl2, all but the sampler: top2 and gate2 reach
* vx + vdd, and with thin devices bot2 and ctl2 fell 0.5 V below vss as the boost started
xmnc2 bot2 hld2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmpc2 top2 gate2 vdd top2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd2 gate2 ctl2 top2 top2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd2 vx gate2 bot2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 16 um cascode, twice the thin one it replaces, for its weaker drive at l=0.5
xmne2 gate2 vdd casc2 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmnf2 casc2 hld2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmpg2 ctl2 trk2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmng2 ctl2 trk2 bot2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 200 fF, so that the boost still clears the thick bottom-plate switch's threshold with its body effect at ss_hot
xcb2 top2 bot2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 8 um: tracking lag near 25 ps, so rising and falling samples lag alike
xmns2 vx gate2 c2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmnx2 c2 hld2 c2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* late dummies, on hld delayed by a starved inverter and an inverter, so that they turn on after
* the switch has opened (30 to 70 ps after hld). The dummies on hld act while the switch still
* conducts, so vx takes their charge back and both held samples stayed about 36 mV low, which
* the duty sensor's mean does not cancel. 4 um leaves -0.5 mV at tt and +4.6 mV at ss_hot.
* stack node loads as in the sampler delays, and a doubled, loaded output inverter, because
* hld's edge lifted pe2 to 1.906 V and the dummy's overlap kicked hldd past vss (1.954 V across
* xmpk2 at ff_cold) as c1 tracked vx
xmpe1 hldn1 hld1 pe1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmqe1 pe1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmne1d hldn1 hld1 ne1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmme1 ne1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpk1 hldd1 hldn1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnk1 hldd1 hldn1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcl_hldd1 hldd1 vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xcl_hldn1 hldn1 vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xcpe1 pe1 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcne1 ne1 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmnz1 c1 hldd1 c1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpe2 hldn2 hld2 pe2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmqe2 pe2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmne2d hldn2 hld2 ne2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmme2 ne2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpk2 hldd2 hldn2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnk2 hldd2 hldn2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcl_hldd2 hldd2 vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xcl_hldn2 hldn2 vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xcpe2 pe2 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcne2 ne2 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmnz2 c2 hldd2 c2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* held samples
xc1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xc2 c2 vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* transfer onto c3 and c4, transmission gates because v3 and v4 reach 1.3 V
xmp17 phi2n phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn17 phi2n phi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp18 phi2bn phi2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn18 phi2bn phi2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* transfer phase loads
xcphi2n phi2n vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xcphi2bn phi2bn vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xmnt1 c1 phi2 v3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt1 c1 phi2n v3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmny1 v3 phi2n v3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpy1 v3 phi2 v3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnt2 c2 phi2b v4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt2 c2 phi2bn v4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmny2 v4 phi2bn v4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpy2 v4 phi2b v4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc3 v3 vss sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54
xc4 v4 vss sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54

cw_clka clka vss 2f
cw_clkb clkb vss 2f
cw_clkan clkan vss 2f
cw_clkbn clkbn vss 2f
cw_c1 c1 vss 2f
cw_c2 c2 vss 2f
cw_hldd1 hldd1 vss 1f
cw_hldd2 hldd2 vss 1f
.ends detector
