* noise: input-referred noise density of the follower, an estimate from .noise

.include ../circuits/jindamp_core.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd  vdd 0 {vdd}
Vcm  cm  0 0.3
* the input source is .noise's reference: inoise is onoise over the follower's gain
Vin  inp cm dc 0 ac 1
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
* default sparse solver kept (KLU breaks .noise)
* one point at each frequency that is printed (measure does not read noise)
noise v(out) vin lin 1 100k 100k
let vn_100k_nv = inoise_spectrum*1e9
echo "vn_100k_nv = $&vn_100k_nv"
noise v(out) vin lin 1 1k 1k
let vn_1k_nv = inoise_spectrum*1e9
echo "vn_1k_nv = $&vn_1k_nv"
.endc
.end
