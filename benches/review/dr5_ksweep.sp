* dr5_ksweep: the DFC replica ratio k swept with gm2 held (review DR-5); post: benches/review/dr5_post.py

.include ../../circuits/jindamp_core.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd  vdd 0 {vdd}
Vcm  cm  0 0.3
Ibias vdd ibias 5u
Rbias vdd ibias 10meg
Ven  en  0 {vdd}
Vcal cal 0 0
Vt5  t5  0 {vdd}
Vt0  t0  0 0
XDUT vdd 0 cm fb out ibias en 0 cal t5 t0 t0 t0 t0 t0 comp jindamp_core
RL   out cm 10k
CL   out cm 100p
Vtpo out fb dc 0 ac 0
Itpo 0   fb dc 0 ac 0

.control
set num_threads=1
save v(fb) i(vtpo)
* M9/M10 drawn at k = 100, multiplier 100/k; 570 = CL/C2 with C2 ~ 0.15 pF
foreach k 25 45 100 200 570
  let mm = 100/$k
  alter @n.xdut.xc.xdfc.xm9.nsg13_lv_nmos[mult] = mm
  alter @n.xdut.xc.xdfc.xm10.nsg13_lv_pmos[mult] = mm
  alter @vtpo[acmag]=1
  alter @itpo[acmag]=0
  ac dec 40 1 1g
  write dr5_k{$k}_v.raw v(fb) i(vtpo)
  alter @vtpo[acmag]=0
  alter @itpo[acmag]=1
  ac dec 40 1 1g
  write dr5_k{$k}_i.raw v(fb) i(vtpo)
end
.endc
.end
