* dr4_polarity: the sign of the trim loop, comp at codes 111111 and 000000 in calibration mode (review DR-4)

.include ../../circuits/jindamp_core.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd  vdd 0 {vdd}
Vcm  cm  0 0.3
Ibias vdd ibias 5u
Rbias vdd ibias 10meg
Ven  en  0 {vdd}
Vcal cal 0 {vdd}
* 111111 steers every unit into v1, which must pull out low (comp = 1);
* 000000 into d1: out high, comp = 0. Each code is held 3 us (a transient:
* the readout is a kit gate)
Vt   t   0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
XDUT vdd 0 cm out out ibias en 0 cal t t t t t t comp jindamp_core
RL   out cm 10k
CL   out cm 100p

.control
set num_threads=1
tran 5n 6u
meas tran comp_all_ones find v(comp) at=2.9u
meas tran out_all_ones find v(out) at=2.9u
meas tran comp_all_zeros find v(comp) at=5.9u
meas tran out_all_zeros find v(out) at=5.9u
* comp as a share of the supply: 1 and 0 where the polarity is right
meas tran vdd_v find v(vdd) at=5.9u
let comp_ones_frac = comp_all_ones/vdd_v
let comp_zeros_frac = comp_all_zeros/vdd_v
echo "comp_ones_frac = $&comp_ones_frac"
echo "comp_zeros_frac = $&comp_zeros_frac"
.endc
.end
