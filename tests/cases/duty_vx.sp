clock of 48% duty at mid-supply for the duty measurement
* high from the rising to the falling midpoint: 4.7 ns flat plus half of each 100 ps edge
vvx vx 0 pulse(0 1.8 1n 100p 100p 4.7n 10n)
rload vx 0 1k
.control
set num_threads=1
tran 10p 100n 0 10p
write duty_vx.raw v(vx)
.endc
.end
