.subckt bias en ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 itrim4 itrim3 itrim2 itrim1 itrim0 ib_ref ib_gm ib_ring ib_cmp vmid vhi vlo vpark vdd vss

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
xm_cmp ib_cmp nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ring's fixed current, 10 uA plus 2.5 uA a code, 50 uA at the reset code 16
* every unit always conducts and is steered to ib_ring or to vss, so a code step in lock puts no
* kick on nb, which the refbuf and gm currents share
* the fixed part passes an on switch as well, so that every unit sees the same drain voltage
xm_rf uf nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_rf ib_ring vss uf vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_r4 u4 nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_o4 ib_ring ib4 u4 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xs_d4 vss itrim4 u4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_r3 u3 nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_o3 ib_ring ib3 u3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs_d3 vss itrim3 u3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_r2 u2 nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_o2 ib_ring ib2 u2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_d2 vss itrim2 u2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_r1 u1 nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_o1 ib_ring ib1 u1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_d1 vss itrim1 u1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half unit at the same length, its width trimmed for the narrow-width effect
xm_r0 u0 nb vdd vdd sky130_fd_pr__pfet_01v8 w=1.53 l=1 ad=0.444 as=0.444 pd=3.64 ps=3.64
xs_o0 ib_ring ib0 u0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_d0 vss itrim0 u0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_ibring ib_ring vss 20f

* itrim inverters
xm_j4p ib4 itrim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_j4n ib4 itrim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_j3p ib3 itrim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_j3n ib3 itrim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_j2p ib2 itrim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_j2n ib2 itrim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_j1p ib1 itrim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_j1n ib1 itrim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_j0p ib0 itrim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_j0n ib0 itrim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ladder
xm_lad ltop enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
* top leg shortened by the enable switch's drop
xr_top ltop vhi vss sky130_fd_pr__res_high_po w=0.35 l=48.98
xr_hm vhi vmid vss sky130_fd_pr__res_high_po w=0.35 l=39.23
xr_ml vmid vlo vss sky130_fd_pr__res_high_po w=0.35 l=39.23
xr_bot vlo vss vss sky130_fd_pr__res_high_po w=0.35 l=49.28

* code inverters, on the switched supply
xm_i4p d4 ptrim4 ltop vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_i4n d4 ptrim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_i3p d3 ptrim3 ltop vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_i3n d3 ptrim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_i2p d2 ptrim2 ltop vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_i2n d2 ptrim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_i1p d1 ptrim1 ltop vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_i1n d1 ptrim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_i0p d0 ptrim0 ltop vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_i0n d0 ptrim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* r-2r ladder, r 100k
* each 2r leg is short by its code inverter's on-resistance, about 3 kohm, so the msb step matches the others
* termination split towards mid-supply, which places the span at 0.5 to 1.3 v
xr_tu ltop m0 vss sky130_fd_pr__res_high_po w=0.35 l=336.3
xr_td m0 vss vss sky130_fd_pr__res_high_po w=0.35 l=496.6
xr_l0 d0 m0 vss sky130_fd_pr__res_high_po w=0.35 l=196.8
xr_l1 d1 m1 vss sky130_fd_pr__res_high_po w=0.35 l=196.8
xr_l2 d2 m2 vss sky130_fd_pr__res_high_po w=0.35 l=196.8
xr_l3 d3 m3 vss sky130_fd_pr__res_high_po w=0.35 l=196.8
xr_l4 d4 nfb vss sky130_fd_pr__res_high_po w=0.35 l=196.8
xr_s0 m0 m1 vss sky130_fd_pr__res_high_po w=0.35 l=99.53
xr_s1 m1 m2 vss sky130_fd_pr__res_high_po w=0.35 l=99.53
xr_s2 m2 m3 vss sky130_fd_pr__res_high_po w=0.35 l=99.53
xr_s3 m3 nfb vss sky130_fd_pr__res_high_po w=0.35 l=99.53
* feedback, 0.46 of r for a 0.8 v span at 1.8 v
xr_fb vpark nfb vss sky130_fd_pr__res_high_po w=0.35 l=45.26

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
