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

* M9 and M10 are drawn at k = 100 and extracted, so k is moved by sources
* beside them: copies held at the DFC block's nodes (mm_ok=0: no mismatch draw
* of their own) sense what one M9 and one M10 carry, and F9 and F10 add
* (100/k - 1) times that at X, DC and small signal alike
Bv2r v2r 0 v = v(xdut.v2)
Bxr  xr  0 v = v(xdut.xdfc.x)
Bpbr pbr 0 v = v(xdut.pbx)
Vm9  xr  x9  0
XM9S x9  v2r 0 0 sg13_lv_nmos w=1.14u l=0.13u mm_ok=0
Vm10 x10 xr  0
XM10S x10 pbr vdd vdd sg13_lv_pmos w=1.71u l=0.5u mm_ok=0
F9   xdut.xdfc.x 0 vm9 0
F10  0 xdut.xdfc.x vm10 0

.control
set num_threads=1
save v(fb) i(vtpo)
* multiplier 100/k on M9 and M10; 570 = CL/C2 with C2 ~ 0.15 pF
foreach k 25 45 100 200 570
  let extra = 100/$k - 1
  alter f9 gain = extra
  alter f10 gain = extra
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
