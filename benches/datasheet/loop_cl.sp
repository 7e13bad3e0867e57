* loop_cl: loop gain of the follower against its load capacitance (10 kOhm with 47 pF to 2.2 nF), benches/loop.sp's two Tian probes; post: benches/datasheet/loop_cl_post.py

.include ../../circuits/jindamp_core.sp
* the extracted core with M5's gate brought out (make pex)
.include ../../build/pex/jindamp_core_split.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd  vdd 0 {vdd}
Vcm  cm  0 0.3
* 5 uA reference through 10 MOhm; enabled, cal low, code at mid-scale 100000
Ibias vdd ibias 5u
Rbias vdd ibias 10meg
Ven  en  0 {vdd}
* the mode as the logic's flop holds it: hl = 1 for the heavy-load mode
.param hl=0
Vhl  hl  0 {hl*vdd}
Vcal cal 0 0
Vt5  t5  0 {vdd}
Vt0  t0  0 0
XDUT vdd 0 cm fb out ibias en hl cal t5 t0 t0 t0 t0 t0 comp v1 v1g jindamp_core_split
RL   out cm 10k
* the control block sets each load in turn
.param cl=100p
CL   out cm {cl}

* probe out: the follower's feedback wire, out to fb; probe in: v1 to M5's
* gate, which opens the Cm1 loop too (as in benches/loop.sp)
Vtpo out fb dc 0 ac 0
Itpo 0   fb dc 0 ac 0
Vtpi v1  v1g dc 0 ac 0
Itpi 0   v1g dc 0 ac 0

.control
set num_threads=1
save v(fb) i(vtpo) v(v1g) i(vtpi)
foreach c 47p 100p 220p 470p 1n 2.2n
  alter cl $c
  alter @vtpo[acmag]=1
  ac dec 100 1 1g
  write loop_cl{$c}_out_v.raw v(fb) i(vtpo)
  alter @vtpo[acmag]=0
  alter @itpo[acmag]=1
  ac dec 100 1 1g
  write loop_cl{$c}_out_i.raw v(fb) i(vtpo)
  alter @itpo[acmag]=0
  alter @vtpi[acmag]=1
  ac dec 100 1 1g
  write loop_cl{$c}_in_v.raw v(v1g) i(vtpi)
  alter @vtpi[acmag]=0
  alter @itpi[acmag]=1
  ac dec 100 1 1g
  write loop_cl{$c}_in_i.raw v(v1g) i(vtpi)
  alter @itpi[acmag]=0
end
.endc
.end
