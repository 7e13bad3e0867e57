* core_loop: the drawn core as a follower (10 kOhm || 100 pF at 0.3 V), its loop gain at out from a Tian probe; post: benches/core_loop_post.py

.include ../circuits/jindamp_core.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd  vdd 0 {vdd}
Vcm  cm  0 0.3
* 5 uA reference through 10 MOhm; enabled, normal mode, cal low, code 100000
Ibias vdd ibias 5u
Rbias vdd ibias 10meg
Ven  en  0 {vdd}
Vcal cal 0 0
Vt5  t5  0 {vdd}
Vt0  t0  0 0
XDUT vdd 0 cm fb out ibias en 0 cal t5 t0 t0 t0 t0 t0 comp jindamp_core
RL   out cm 10k
CL   out cm 100p

* Tian probe in the feedback wire: Vtpo (series, ac in run 1), Itpo (shunt, run 2)
Vtpo out fb dc 0 ac 0
Itpo 0   fb dc 0 ac 0

.control
set num_threads=1
save v(fb) i(vtpo)
alter @vtpo[acmag]=1
ac dec 100 1 1g
write core_v.raw v(fb) i(vtpo)
alter @vtpo[acmag]=0
alter @itpo[acmag]=1
ac dec 100 1 1g
write core_i.raw v(fb) i(vtpo)
.endc
.end
