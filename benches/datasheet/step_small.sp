* step_small: the follower's 10 mV step (0.30 to 0.31 V and back), 10 kOhm with 100 pF and with 470 pF, mid-scale code, cal low

.include ../../circuits/jindamp_core.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd  vdd 0 {vdd}
Vcm  cm  0 0.3
* 10 mV up at 1 us and down at 5 us, 1 ns edges: small enough for no stage to slew
Vin  inp 0 pwl(0 0.3 1u 0.3 1.001u 0.31 5u 0.31 5.001u 0.3)
Ibias vdd ibias 5u
Rbias vdd ibias 10meg
Ven  en  0 {vdd}
Vcal cal 0 0
Vt5  t5  0 {vdd}
Vt0  t0  0 0
XDUT vdd 0 inp out out ibias en 0 cal t5 t0 t0 t0 t0 t0 comp jindamp_core
RL   out cm 10k
CL   out cm 100p

.control
set num_threads=1
* load 100p
alter cl 100p
tran 1n 9u 0 2n
write step_small.raw v(inp) v(out)
* the output's offset before the step is taken off, so that each figure is the step's own
meas tran v0 avg v(out) from=0.8u to=1u
meas tran v1 avg v(out) from=4.8u to=5u
let step_mv = (v1 - v0)*1e3
echo "step_mv = $&step_mv"
meas tran vmax max v(out) from=1u to=5u
let overshoot_pct = (vmax - v1)/(v1 - v0)*100
echo "overshoot_pct = $&overshoot_pct"
* settling to 1% of the step: the last time the error leaves a 0.1 mV band
let err = abs(v(out) - v1)/(v1 - v0)
meas tran t_set when err=0.01 fall=last from=1u to=5u
let settle_1pct_us = (t_set - 1.001u)*1e6
echo "settle_1pct_us = $&settle_1pct_us"
* load 470p
alter cl 470p
tran 1n 9u 0 2n
write step_small_470p.raw v(inp) v(out)
* the output's offset before the step is taken off, so that each figure is the step's own
meas tran v0 avg v(out) from=0.8u to=1u
meas tran v1 avg v(out) from=4.8u to=5u
let step_470p_mv = (v1 - v0)*1e3
echo "step_470p_mv = $&step_470p_mv"
meas tran vmax max v(out) from=1u to=5u
let overshoot_470p_pct = (vmax - v1)/(v1 - v0)*100
echo "overshoot_470p_pct = $&overshoot_470p_pct"
* settling to 1% of the step: the last time the error leaves a 0.1 mV band
let err = abs(v(out) - v1)/(v1 - v0)
meas tran t_set when err=0.01 fall=last from=1u to=5u
let settle_470p_1pct_us = (t_set - 1.001u)*1e6
echo "settle_470p_1pct_us = $&settle_470p_1pct_us"
.endc
.end
