* dr1_comparator: a +-1/2 LSB decision right after a full-scale decision of the other sign (review DR-1)

.include ../../circuits/jindamp_core.sp
* the extracted core with M5's gate brought out (make pex)
.include ../../build/pex/jindamp_core_split.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd  vdd 0 {vdd}
Vcm  cm  0 0.3
Ibias vdd ibias 5u
Rbias vdd ibias 10meg
Ven  en  0 {vdd}
Vcal cal 0 {vdd}
* the logic's mode copy hl (hl = 1: the heavy-load mode, with
* its 1 nF), and the load beside 10 kOhm
.param hl=0 cl=100p
Vhl  hl  0 {hl*vdd}
* the core in calibration mode, no logic, in four phases of tph: code 000000
* (out high), then 100000 with a residual of +1/2 LSB: comp must rise; 111111
* (out low), then 100000 with -1/2 LSB: comp must fall. The heavy-load mode's
* comparator is several times slower, so its phases are longer.
.param tph={2u + hl*8u}
.csparam tph={tph}
* t5 and t4..t0 sequences: 000000, 100000, 111111, 100000
* (dc values: code 100000 for the balance sweep)
Vt5  t5  0 dc {vdd} pwl(0 0 {tph} 0 {tph+1n} {vdd})
Vtl  tl  0 dc 0 pwl(0 0 {2*tph} 0 {2*tph+1n} {vdd} {3*tph} {vdd} {3*tph+1n} 0)
* the residual: a bench current into v1 (through the split core's v1 port)
Ix   0 v1 dc 0 pwl(0 0 1 0)
XDUT vdd 0 cm out out ibias en hl cal t5 tl tl tl tl tl comp v1 v1 jindamp_core_split
RL   out cm 10k
CL   out cm {cl}

.control
set num_threads=1
* balance current at code 100000 (the sources' dc values)
dc ix -2u 2u 2n
meas dc ix0 when v(out)={vdd/2} cross=1
set ix0s = $&ix0
* balance at code 011111: one code step (2 Iu) more current into v1; ix0 -+ Iu
* is then a residual of +-1/2 LSB
alter vt5 dc=0
alter vtl dc={vdd}
dc ix -2u 2u 2n
meas dc ix1 when v(out)={vdd/2} cross=1
let iu = (ix1 - $ix0s)/2
let ixlo = $ix0s - iu
let ixhi = $ix0s + iu
let iu_na = iu*1e9
echo "iu_na = $&iu_na"
* ix steps with the code changes
* the phase edges as strings: vectors do not outlive their analysis plot
let t = tph
set t1 = "$&t"
let t = 2*tph
set t2 = "$&t"
let t = 2*tph + 1n
set t2e = "$&t"
let t = 3*tph
set t3 = "$&t"
let t = 4*tph
set tend = "$&t"
alter @ix[pwl] = [ 0 $&ixhi $t2 $&ixhi $t2e $&ixlo ]
tran 2n $tend 0 10n
meas tran t_a when v(comp)={vdd/2} rise=1 from=$t1
meas tran t_b when v(comp)={vdd/2} fall=1 from=$t3
let t_rise_us = (t_a - $t1)*1e6
let t_fall_us = (t_b - $t3)*1e6
echo "t_rise_us = $&t_rise_us"
echo "t_fall_us = $&t_fall_us"
.endc
.end
