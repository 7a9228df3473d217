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
xmna1 clka fixb ck vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpa1 clka fixt ck vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmna2 clka fixt ckb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpa2 clka fixb ckb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb1 clkb oddb ck vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb1 clkb oddt ck vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb2 clkb oddt ckb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb2 clkb oddb ckb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* complementary clocks for the transmission gates, through a second mux of the same size
xmna3c clkan fixb ckb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpa3c clkan fixt ckb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmna4c clkan fixt ck vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpa4c clkan fixb ck vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb3c clkbn oddb ckb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb3c clkbn oddt ckb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb4c clkbn oddt ck vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb4c clkbn oddb ck vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* select loads, 25 fF each: the mux channels kick the selects on every clock edge
xcs_oddb oddb vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcs_oddt oddt vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcs_fixb fixb vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcs_fixt fixt vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* data and early copy
xmp2 divb div vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 divb div vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp3 early_out divb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3 early_out divb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* retiming flops, transmission-gate master and slave, flop a on divb and flop b on div
* the held nodes (ma, mb, sa, sb) have no keepers and float for half a ring period at most (design
* notes); half-size dummies keep the gates' channel charge off them
* flop b's slave, its inverters and qb's driver are sized up with their wiring (sb, snb and qb
* carry 1.3, 1.6 and 4.2 fF more than flop a's), so that both flops reach their q alike
xmnfa1 divb clkan ma vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpfa1 divb clka ma vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnda1 ma clka ma vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpda1 ma clkan ma vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpfa2 mna ma vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnfa2 mna ma vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnfa3 mna clka sa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpfa3 mna clkan sa vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnda3 sa clkan sa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpda3 sa clka sa vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpfa4 sna sa vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnfa4 sna sa vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpfa5 qa sna vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnfa5 qa sna vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnfb1 div clkbn mb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpfb1 div clkb mb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmndb1 mb clkb mb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdb1 mb clkbn mb vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpfb2 mnb mb vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
xmnfb2 mnb mb vss vss sky130_fd_pr__nfet_01v8 w=2.05 l=0.15 ad=0.5945 as=0.5945 pd=4.68 ps=4.68
xmnfb3 mnb clkb sb vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmpfb3 mnb clkbn sb vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmndb3 sb clkbn sb vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
xmpdb3 sb clkb sb vdd sky130_fd_pr__pfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xmpfb4 snb sb vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
xmnfb4 snb sb vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
xmpfb5 qb snb vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmnfb5 qb snb vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58

* sampler phases, track (trk) and hold (hld)
* each sampler turns on after flop a through an inverter, and its booster only once hld has
* fallen, which keeps its kick on vx a nanosecond clear of the other hold
xmpd13 late1 qa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd13 late1 qa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd23 late2 late1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd23 late2 late1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* qb's copy of qa's first delay stage, loaded as late1 is, because unloaded it rang past the rail
xmpd31 spare1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd31 spare1 qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcl_spare1 spare1 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmp4 n4 late1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp5 trk1 qb n4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn4 trk1 qb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* thick oxide on xmn5 and xmn7: at /6 and /8 qa falls as qb rises, and late1 dipped below vss while
* trk1 rose past vdd, 1.96 V across the thin device at ff_cold
xmn5 trk1 late1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp6 n6 late2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp7 trk2 qa n6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn6 trk2 qa vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn7 trk2 late2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wide hld pull-ups: the gates fall from different heights on the two edges of vx, and a fast
* fall keeps that out of the hold spacing
xmp8 hld1 trk1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
* slow hld falls: the cascode switch's channel charge otherwise pulls gate1 and gate2 below vss
xmn8 hld1 trk1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp9 hld2 trk2 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xmn9 hld2 trk2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* stack node loads, about 32 fF each: the fast qa and qb edges lifted n4 and n6 64 mV past the
* rail at ff_cold
xcn4 n4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn6 n6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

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
* phi1, its copy and their stack nodes, against the hld edges' coupling
xcn10 n10 vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcn12 n12 vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8

* booster and sampler s1, vx onto c1 while trk1 is high
* thick oxide on top1, gate1, bot1 and ctl1, all but the sampler: top1 and gate1 reach
* vx + vdd, and bot1 falls 0.3 V below vss as the boost starts
* ctl1 falls only once hld1 has fallen (hlb1)
xmpb1a hlb1 hld1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb1a hlb1 hld1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnc1 bot1 hld1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmpc1 top1 gate1 vdd top1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd1 gate1 ctl1 top1 top1 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* kick-start from vdd: top1 alone charged gate1 through the thick switch in 2 ns, and
* c1 did not reach vx before its edge (design notes)
xmnq1 vdd trk1 gate1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd1 vx gate1 bot1 vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* p side of the bottom-plate switch, for a high vx, where the n side has its body effect
xmpx1 vx ctl1 bot1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gate1 falls from 0.3 to 0.6 V lower than gate2 (vx moves the other way, and bot lags it), so its
* pull-down is half as wide, which brings the two crossings of mid-supply together
xmne1 gate1 vdd casc1 vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xmnf1 casc1 hld1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
* ctl1 to vss rather than to bot1, so that it no longer loads the booster that vx lifts, and
* a wide pull-up, so that top1 is cut off as the hold starts
xmpg1 ctl1 trk1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xmng1 ctl1 trk1 x1 vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xmnh1 x1 hlb1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xmph1 ctl1 hlb1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 650 fF: the boost must clear the thick bottom-plate switch's threshold at a high vx over the
* wiring on top, gate and bot
xcb1 top1 bot1 sky130_fd_pr__cap_mim_m3_1 w=18 l=18
* 8 um: rising and falling samples lag alike
xmns1 vx gate1 c1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmnx1 c1 hld1 c1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* booster and sampler s2, vx onto c2 while trk2 is high
* thick oxide on top2, gate2, bot2 and ctl2, all but the sampler: top2 and gate2 reach
* vx + vdd, and bot2 falls 0.3 V below vss as the boost starts
* ctl2 falls only once hld2 has fallen (hlb2)
xmpb2a hlb2 hld2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb2a hlb2 hld2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnc2 bot2 hld2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmpc2 top2 gate2 vdd top2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd2 gate2 ctl2 top2 top2 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* kick-start from vdd: top2 alone charged gate2 through the thick switch in 2 ns, and
* c2 did not reach vx before its edge (design notes)
xmnq2 vdd trk2 gate2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd2 vx gate2 bot2 vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* p side of the bottom-plate switch, for a high vx, where the n side has its body effect
xmpx2 vx ctl2 bot2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide pull-down: a fast fall keeps the gates' heights out of the hold spacing
xmne2 gate2 vdd casc2 vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xmnf2 casc2 hld2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
* ctl2 to vss rather than to bot2, so that it no longer loads the booster that vx lifts, and
* a wide pull-up, so that top2 is cut off as the hold starts
xmpg2 ctl2 trk2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xmng2 ctl2 trk2 x2 vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xmnh2 x2 hlb2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xmph2 ctl2 hlb2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 650 fF: the boost must clear the thick bottom-plate switch's threshold at a high vx over the
* wiring on top, gate and bot
xcb2 top2 bot2 sky130_fd_pr__cap_mim_m3_1 w=18 l=18
* 8 um: rising and falling samples lag alike
xmns2 vx gate2 c2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmnx2 c2 hld2 c2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* late dummies, on hld delayed by a starved inverter and an inverter, so that they turn on after
* the switch has opened. The dummies on hld act while the switch still conducts, so vx takes their
* charge back.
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

* wire loads: each net's total extracted capacitance in the first drawing (a915e1c), taken to vss
cw_bot1 bot1 vss 24.9f
cw_bot2 bot2 vss 25.1f
cw_c1 c1 vss 29.5f
cw_c2 c2 vss 31.9f
cw_casc1 casc1 vss 13.3f
cw_casc2 casc2 vss 13.3f
cw_ck ck vss 22.8f
cw_ckb ckb vss 19.8f
cw_clka clka vss 18.4f
cw_clkan clkan vss 16.0f
cw_clkb clkb vss 18.1f
cw_clkbn clkbn vss 15.8f
cw_ctl1 ctl1 vss 8.2f
cw_ctl2 ctl2 vss 8.1f
cw_div div vss 19.3f
cw_divb divb vss 15.9f
cw_early_out early_out vss 3.3f
cw_fixb fixb vss 18.2f
cw_fixt fixt vss 16.1f
cw_gate1 gate1 vss 16.0f
cw_gate2 gate2 vss 16.2f
cw_hld1 hld1 vss 33.4f
cw_hld2 hld2 vss 34.0f
cw_hldd1 hldd1 vss 18.9f
cw_hldd2 hldd2 vss 19.1f
cw_hldn1 hldn1 vss 11.7f
cw_hldn2 hldn2 vss 11.7f
cw_late1 late1 vss 16.6f
cw_late2 late2 vss 11.5f
cw_ma ma vss 16.4f
cw_mb mb vss 16.2f
cw_mna mna vss 9.9f
cw_mnb mnb vss 10.1f
cw_n10 n10 vss 9.8f
cw_n12 n12 vss 9.8f
cw_n4 n4 vss 9.4f
cw_n6 n6 vss 9.4f
cw_ne1 ne1 vss 8.3f
cw_ne2 ne2 vss 8.3f
cw_odd odd vss 2.8f
cw_oddb oddb vss 25.8f
cw_oddt oddt vss 22.2f
cw_pe1 pe1 vss 5.8f
cw_pe2 pe2 vss 5.8f
cw_phi1 phi1 vss 12.1f
cw_phi2 phi2 vss 8.8f
cw_phi2b phi2b vss 9.0f
cw_phi2bn phi2bn vss 16.5f
cw_phi2n phi2n vss 16.7f
cw_qa qa vss 21.6f
cw_qb qb vss 25.8f
cw_sa sa vss 16.5f
cw_sb sb vss 17.8f
cw_sna sna vss 9.3f
cw_snb snb vss 10.9f
cw_spare1 spare1 vss 10.4f
cw_spare2 spare2 vss 12.0f
cw_top1 top1 vss 20.8f
cw_top2 top2 vss 20.7f
cw_trk1 trk1 vss 46.8f
cw_trk2 trk2 vss 46.9f
cw_v3 v3 vss 14.6f
cw_v4 v4 vss 14.6f
cw_vx vx vss 18.8f

* nodes that the first drawing did not have, from their fan-out and span
cw_hlb1 hlb1 vss 10f
cw_hlb2 hlb2 vss 10f
cw_x1 x1 vss 3f
cw_x2 x2 vss 3f
.ends detector
