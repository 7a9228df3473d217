* behavioural stand-ins with the ports of the transistor blocks, for the development deck only

.subckt bias en ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 itrim4 itrim3 itrim2 itrim1 itrim0 ib_ref ib_gm ib_ring ib_cmp vmid vhi vlo vpark vdd vss
iref vdd ib_ref 20u
igm vdd ib_gm 5u
iring vdd ib_ring 50u
icmp vdd ib_cmp 10u
rcmp ib_cmp vss 10k
bmid vmid vss v = v(vdd)/2
bhi vhi vss v = 1.3
blo vlo vss v = 0.5
bpark vpark vss v = 0.5 + 0.8/31*(16*u(v(ptrim4)-0.9) + 8*u(v(ptrim3)-0.9) + 4*u(v(ptrim2)-0.9) + 2*u(v(ptrim1)-0.9) + u(v(ptrim0)-0.9))
.ends bias

.subckt refbuf xin en dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 vx refclk ib_ref vdd vss
rib ib_ref vss 20k
bvx vxi vss v = v(vdd)/2*(1 + tanh(5.9*v(xin)/0.9*0.9))
rvx vxi vx 100
brefclk refclk vss v = v(vdd)/2*(1 + tanh(40*v(xin)))
.ends refbuf

.subckt ring vctrl band4 band3 band2 band1 band0 en ib_ring ck ckb p0 p90 vdd vss
.param fcenter=800e6 kvco=160e6
rib ib_ring vss 10k
cth theta vss 1
rth theta vss 1e9
bth vss theta i = v(en) > 0.9 ? {2*pi}*({fcenter} + {kvco}*(v(vctrl) - 0.9)) : 0
bck ck vss v = v(vdd)/2*(1 + tanh(8*sin(v(theta))))
bckb ckb vss v = v(vdd)/2*(1 - tanh(8*sin(v(theta))))
bp0 p0 vss v = v(vdd)/2*(1 + tanh(8*sin(v(theta))))
bp90 p90 vss v = v(vdd)/2*(1 + tanh(8*sin(v(theta) - {pi/2})))
.ends ring

.subckt divider ck ckb ratio1 ratio0 div early odd divclk vdd vss
aad [ck] [dck] adc
.model adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
adiv dck ddiv fdiv
.model fdiv d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=30p fall_delay=30p)
ada [ddiv] [div] dac
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
bearly early vss v = v(div)
bdivclk divclk vss v = v(div)
bodd odd vss v = 0
.ends divider

.subckt detector vx div ck ckb odd phi2 phi2b phi1 early_out v3 v4 vdd vss
aad [div ck] [ddiv dck] adcd
.model adcd adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
aff ddiv dck nul nul dphi1 dphi1b ff
.model ff d_dff(clk_delay=40p set_delay=40p reset_delay=40p)
.model dz d_pulldown
anul nul dz
ada [dphi1 dphi1b] [phi1 phi1b] dacd
.model dacd dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
bearly early_out vss v = v(div)
.model sw sw vt=0.9 vh=0 ron=1k roff=1e12
bgate1 gate1 vss v = v(phi1)
bgate2 gate2 vss v = v(phi1b)
s1 vx c1 gate1 vss sw
s2 vx c2 gate2 vss sw
s3 c1 v3 phi2 vss sw
s4 c2 v4 phi2b vss sw
cc1 c1 vss 100f
cc2 c2 vss 100f
cc3 v3 vss 25f
cc4 v4 vss 25f
.ends detector

.subckt nonoverlap phi1 early phi2 phi2b vdd vss
rd phi1 phi1d 1k
cd phi1d vss 200f
bphi2 phi2 vss v = v(vdd)/2*(1 + tanh(20*(min(0.9 - v(phi1d), 0.9 - v(early)))))
bphi2b phi2b vss v = v(vdd)/2*(1 + tanh(20*(min(v(phi1d) - 0.9, v(early) - 0.9))))
.ends nonoverlap

.subckt gm_stage v3 v4 gtrim4 gtrim3 gtrim2 gtrim1 gtrim0 iout ib_gm vdd vss
rib ib_gm vss 100k
ggm vss iout v3 v4 1.05u
.ends gm_stage

.subckt loop_filter vctrl park vpark vdd vss
rz vctrl z 20k
cz z vss 16p
cp vctrl vss 0.3p
.model psw sw vt=0.9 vh=0 ron=100 roff=1e12
spark vpark vctrl park vss psw
.ends loop_filter

.subckt comparator inp1 inp2 inn1 inn2 clk out vdd vss
bout out vss v = v(vdd)/2*(1 + tanh(100*(v(inp1) + v(inp2) - v(inn1) - v(inn2))))
.ends comparator

.subckt clock_driver in out vdd vss
bo outi vss v = v(vdd)/2*(1 + tanh(10*(v(in) - v(vdd)/2)))
ro outi out 200
.ends clock_driver
