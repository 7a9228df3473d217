bias and refbuf start-up from a supply ramp

* supply ramp and enable
* the dc value holds the supply for the code sweeps' operating points, and the ramp drives the transient
vramp vsrc 0 dc {vdd} pwl(0 0 1u {vdd})
rsrc vsrc vdd 0.5
ren vdd en 1k

* reference crystal, clipped sine through 50 ohm
bxtal xtal 0 v = max(min(0.8*sin(6.283185307e8*time), 0.4), -0.4)
rxtal xtal xin 50

* codes: ptrim 10000, itrim 10000, dtrim 100000
* the ptrim and itrim bits follow vdd with a gain of 1 or 0, so the sweeps can alter them
ep4 ptrim4_s 0 vdd 0 1
rp4 ptrim4_s ptrim4 1k
ep3 ptrim3_s 0 vdd 0 0
rp3 ptrim3_s ptrim3 1k
ep2 ptrim2_s 0 vdd 0 0
rp2 ptrim2_s ptrim2 1k
ep1 ptrim1_s 0 vdd 0 0
rp1 ptrim1_s ptrim1 1k
ep0 ptrim0_s 0 vdd 0 0
rp0 ptrim0_s ptrim0 1k
ei4 itrim4_s 0 vdd 0 1
ri4 itrim4_s itrim4 1k
ei3 itrim3_s 0 vdd 0 0
ri3 itrim3_s itrim3 1k
ei2 itrim2_s 0 vdd 0 0
ri2 itrim2_s itrim2 1k
ei1 itrim1_s 0 vdd 0 0
ri1 itrim1_s itrim1 1k
ei0 itrim0_s 0 vdd 0 0
ri0 itrim0_s itrim0 1k
rd5 vdd dtrim5 1k
rd4 dtrim4 0 1k
rd3 dtrim3 0 1k
rd2 dtrim2 0 1k
rd1 dtrim1 0 1k
rd0 dtrim0 0 1k

xbias en ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 itrim4 itrim3 itrim2 itrim1 itrim0 ib_ref_b ib_gm ib_ring ib_cmp vmid vhi vlo vpark vdd 0 bias
xref xin en dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 vx refclk ib_ref vdd 0 refbuf

* current sense resistors
rs_ref ib_ref_b ib_ref 1k
rs_ring ib_ring ib_ring_d 1k

* consumers' diode loads
xd_ring ib_ring_d ib_ring_d 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd_gm ib_gm ib_gm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_cmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparator gates on the ladder taps
cg_mid vmid 0 10f
cg_hi vhi 0 5f
cg_lo vlo 0 5f

* loop filter on vpark through the park switch
xpk_n vpark vdd vctrl 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpk_p vpark 0 vctrl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlf_r vctrl vz 0 sky130_fd_pr__res_high_po w=1.41 l=85.6
xlf_cz vz 0 sky130_fd_pr__cap_mim_m3_1 w=89.4 l=89.4
xlf_cp vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25

* sampler load on vx: the tracking capacitor as seen through its closed switch
xcsmp vx 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* logic load on refclk
cl_refclk refclk 0 20f

.control
set num_threads=1
save v(vdd) v(vx) v(refclk) v(ib_ring) v(ib_ring_d) v(ib_ref_b) v(ib_ref) v(vmid) v(vpark) i(vramp) v(vlo) v(vhi)
tran 20p 4u 0 20p

* final values over the last 20 reference cycles
let tend = 4u
let t0 = tend - 200n
meas tran vsup find v(vdd) at=3.9u
let half = vsup/2
let iring = (v(ib_ring) - v(ib_ring_d))/1k
let iref = (v(ib_ref_b) - v(ib_ref))/1k
meas tran ib_ring_a avg iring from=$&t0 to=$&tend
meas tran ib_ref_a avg iref from=$&t0 to=$&tend
meas tran vmid_v avg v(vmid) from=$&t0 to=$&tend
meas tran isup avg i(vramp) from=$&t0 to=$&tend
let ib_ring_ua = ib_ring_a*1e6
let ib_ref_ua = ib_ref_a*1e6
let power_mw = -isup*vsup*1e3

* ib_ring settles: last exit from a 5% band
let ring_err = abs(iring - ib_ring_a)/ib_ring_a
meas tran t_ring when ring_err=0.05 cross=last

* refclk: 10 ns windows, each with full swing and one 10 ns period
let hi = 0.9*vsup
let lo = 0.1*vsup
let t_ck = 0
let tw = 0
while tw < (tend - 40n)
  let tw_end = tw + 10n
  meas tran wmax max v(refclk) from=$&tw to=$&tw_end
  meas tran wmin min v(refclk) from=$&tw to=$&tw_end
  meas tran tr_a when v(refclk)=$&half rise=1 td=$&tw
  let tw_next = tr_a + 5n
  meas tran tr_b when v(refclk)=$&half rise=1 td=$&tw_next
  let period = tr_b - tr_a
  if (wmax < hi) | (wmin > lo) | (period < 9.5n) | (period > 10.5n)
    let t_ck = tw_end
  end
  let tw = tw + 10n
end
let start_s = t_ck
if t_ring > start_s
  let start_s = t_ring
end
* taken from the start of the ramp, so the ramp itself counts against the limit
let start_us = start_s*1e6

* vx at mid-supply, last cycles
let dvx = deriv(v(vx))
meas tran slope_rise find dvx when v(vx)=$&half rise=last
meas tran slope_fall find dvx when v(vx)=$&half fall=last
let vx_rise_mvps = slope_rise*1e-9
let vx_fall_mvps = -slope_fall*1e-9
let t_duty = tend - 30n
meas tran tx_r1 when v(vx)=$&half rise=1 td=$&t_duty
meas tran tx_f1 when v(vx)=$&half fall=1 td=$&tx_r1
let t_next = tx_r1 + 1n
meas tran tx_r2 when v(vx)=$&half rise=1 td=$&t_next
let vx_duty_pct = 100*(tx_f1 - tx_r1)/(tx_r2 - tx_r1)

print start_us ib_ring_ua ib_ref_ua vmid_v power_mw
print vx_rise_mvps vx_fall_mvps vx_duty_pct

* code sweeps at the steady supply, one operating point a code, each code back at 10000 after its sweep
destroy all
setplot const
let park = vector(32)
let ring = vector(32)
* vpark over ptrim
let code = 0
while code < 32
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  alter ep4 gain = $&b4
  alter ep3 gain = $&b3
  alter ep2 gain = $&b2
  alter ep1 gain = $&b1
  alter ep0 gain = $&b0
  op
  let value = v(vpark)
  set point = "$&value"
  let value = v(vlo)
  set low = "$&value"
  let value = v(vhi)
  set high = "$&value"
  destroy all
  setplot const
  let park[code] = $point
  let code = code + 1
end
alter ep4 gain = 1
alter ep3 gain = 0
alter ep2 gain = 0
alter ep1 gain = 0
alter ep0 gain = 0

* ib_ring over itrim
let code = 0
while code < 32
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  alter ei4 gain = $&b4
  alter ei3 gain = $&b3
  alter ei2 gain = $&b2
  alter ei1 gain = $&b1
  alter ei0 gain = $&b0
  op
  let value = (v(ib_ring) - v(ib_ring_d))/1k
  set point = "$&value"
  destroy all
  setplot const
  let ring[code] = $point
  let code = code + 1
end
alter ei4 gain = 1
alter ei3 gain = 0
alter ei2 gain = 0
alter ei1 gain = 0
alter ei0 gain = 0

* vpark ladder
let vpark0_v = park[0]
let vpark31_v = park[31]
let vpark0_offset_mv = (park[0] - $low)*1e3
let vpark31_offset_mv = (park[31] - $high)*1e3
let park_steps = park[1,31] - park[0,30]
let vpark_step_max_mv = vecmax(park_steps)*1e3
let vpark_step_min_mv = vecmin(park_steps)*1e3

* itrim of ib_ring
let itrim0_ua = ring[0]*1e6
let itrim16_ua = ring[16]*1e6
let itrim31_ua = ring[31]*1e6
let ring_steps = ring[1,31] - ring[0,30]
let itrim_step_max_ua = vecmax(ring_steps)*1e6
let itrim_step_min_ua = vecmin(ring_steps)*1e6
let itrim_low_pct = 100*ring[0]/ring[16]
let itrim_high_pct = 100*ring[31]/ring[16]

print vpark0_v vpark31_v vpark0_offset_mv vpark31_offset_mv vpark_step_max_mv vpark_step_min_mv
print itrim0_ua itrim16_ua itrim31_ua itrim_step_max_ua itrim_step_min_ua itrim_low_pct itrim_high_pct
.endc
.end
