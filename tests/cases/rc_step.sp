rc step with a known answer for the raw-file reader
* 1 kohm into 1 pF: v(out) = 1 - exp(-t/1ns) after the step at 1 ns
vin in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 10p 6n 0 10p
write rc_step.raw v(in) v(out)
.endc
.end
