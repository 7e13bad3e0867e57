* A first-order RC follower for the settling post script: a 0.2 V step (0.2 -> 0.4 V at 1 us, back at 11 us, 10 ns edges) through tau = 0.25 us
* After a ramp of length Tr from ts, out is off its final value by
* step * (tau/Tr) * (exp(Tr/tau) - 1) * exp(-(t - ts)/tau); from the input's
* midpoint (ts + Tr/2) it reaches a fraction b of the step after
* tau * ln((tau/Tr) * (exp(Tr/tau) - 1) / b) - Tr/2:
* 1.15131 us for 1 %, 1.72696 us for 0.1 %, 2.30260 us for 0.01 %, on both edges.
.param tau=0.25u
Vinp inp 0 pwl(0 0.2 1u 0.2 1.01u 0.4 11u 0.4 11.01u 0.2)
R1   inp out 1k
C1   out 0 {tau/1k}

.control
set num_threads=1
option reltol=1e-7 vntol=1e-9 abstol=1e-15
tran 1n 21u 0 2n
write settle.raw v(out) v(inp)
.endc
.end
