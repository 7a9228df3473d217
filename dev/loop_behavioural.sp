schram closed loop on behavioural blocks (development deck, not signed off)
* the loop of the architecture with ideal stand-ins: an integrating phase node for the
* ring and divider, switch models for the samplers, a vccs for gm_stage
.param vdd=1.8 n=8 f0=800e6 kvco=160e6 vcenter=0.9 gm=1.05u
.param late=400p

* reference: 2 V/ns edges, rising midpoint 5 ns + late
vref vx 0 pulse(0 {vdd} {4.55n+late} 0.9n 0.9n 4.1n 10n)
* the crystal whose zero crossings the pulse's midpoints follow
vsine sine 0 sin(0 0.6 100meg 0 0 {-360*(5n+late)*100meg})

* ring phase and divider
cth theta 0 1
bth 0 theta i = {2*pi}*({f0} + {kvco}*(v(vctrl) - {vcenter}))
.ic v(theta)=0
bphi1 phi1 0 v = {vdd}/2*(1 + tanh(20*sin(v(theta)/{n})))
bphi2 phi2 0 v = {vdd}/2*(1 + tanh(20*(-sin(v(theta)/{n}) - 0.3)))
bphi2b phi2b 0 v = {vdd}/2*(1 + tanh(20*(sin(v(theta)/{n}) - 0.3)))
bphi1b phi1b 0 v = {vdd} - v(phi1)
bck ck 0 v = {vdd}/2*(1 + tanh(8*sin(v(theta))))

* double-sampling detector
.model sw sw vt=0.9 vh=0 ron=1k roff=1e12
bgate1 gate1 0 v = v(phi1)
bgate2 gate2 0 v = v(phi1b)
s1 vx c1 gate1 0 sw
s2 vx c2 gate2 0 sw
s3 c1 v3 phi2 0 sw
s4 c2 v4 phi2b 0 sw
cc1 c1 0 100f
cc2 c2 0 100f
cc3 v3 0 25f
cc4 v4 0 25f
.ic v(c1)=0.9 v(c2)=0.9 v(v3)=0.9 v(v4)=0.9

* gm stage and filter
ggm 0 vctrl v3 v4 {gm}
rz vctrl z 20k
cz z 0 16p
cp vctrl 0 0.3p
.ic v(vctrl)=0.9 v(z)=0.9

.control
set num_threads=1
option method=trap
tran 5p 2u 0 5p uic
write loop_behavioural.raw v(sine) v(ck) v(vx) v(gate1) v(gate2) v(vctrl) v(v3) v(v4)
.endc
.end
