.subckt bias en ptrim3 ptrim2 ptrim1 ptrim0 ib_ref ib_gm ib_ring ib_cmp vmid vhi vlo vpark vdd vss

* enable
xm_enp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_enn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* beta multiplier
xm1 na na vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 nb na ns vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 na nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 nb nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr_s ns vss vss sky130_fd_pr__res_high_po w=1.41 l=76
cw_na na vss 5f
cw_nb nb vss 10f

* off state
xm_offp nb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_offn na enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* long pull-up, about 0.3 uA once running (the l=20 bin fails its model check at ss)
xm_sp nst enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* lvt sense: a standard device held the start-up on at -40 C
xm_sn nst na vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_sk nst enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_st nb nst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output mirrors, 5 uA a unit
xm_ref ib_ref nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_gm ib_gm nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_ring ib_ring nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_cmp ib_cmp nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ladder
xm_lad ltop enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
* top leg shortened by the enable switch's drop
xr_top ltop vhi vss sky130_fd_pr__res_high_po w=0.35 l=48.98
xr_hm vhi vmid vss sky130_fd_pr__res_high_po w=0.35 l=39.23
xr_ml vmid vlo vss sky130_fd_pr__res_high_po w=0.35 l=39.23
xr_bot vlo vss vss sky130_fd_pr__res_high_po w=0.35 l=49.28

* code inverters, on the switched supply
xm_i0p d0 ptrim0 ltop vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_i0n d0 ptrim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_i1p d1 ptrim1 ltop vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_i1n d1 ptrim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_i2p d2 ptrim2 ltop vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_i2n d2 ptrim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_i3p d3 ptrim3 ltop vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_i3n d3 ptrim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* r-2r ladder, r 100k
* termination split towards mid-supply, which places the span at 0.5 to 1.3 v
xr_tu ltop m0 vss sky130_fd_pr__res_high_po w=0.35 l=366.5
xr_td m0 vss vss sky130_fd_pr__res_high_po w=0.35 l=442.8
xr_l0 d0 m0 vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xr_l1 d1 m1 vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xr_l2 d2 m2 vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xr_l3 d3 nfb vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xr_s0 m0 m1 vss sky130_fd_pr__res_high_po w=0.35 l=99.53
xr_s1 m1 m2 vss sky130_fd_pr__res_high_po w=0.35 l=99.53
xr_s2 m2 nfb vss sky130_fd_pr__res_high_po w=0.35 l=99.53
* feedback, 0.474 of r for a 0.8 v span at 1.8 v
xr_fb vpark nfb vss sky130_fd_pr__res_high_po w=0.35 l=47.54

* vpark amplifier
xm_tail ntail na vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_ina o0 nfb ntail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_inb o1 vmid ntail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_lda o0 o0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_ldb o1 o0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds the driver off while disabled, otherwise vpark pulls current through the feedback resistor
xm_o1off o1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output stage, 30 uA sink
xm_drv vpark o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_snk vpark na vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc_cc o1 ncc sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xr_z ncc vpark vss sky130_fd_pr__res_high_po w=0.35 l=2.05
* held against the amplifier's kick at a code step
xc_mid vmid vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
cw_vpark vpark vss 20f
.ends bias
