* loop: loop gain of the follower (10 kOhm || 100 pF at 0.3 V; hl = 1 and 1 nF for the heavy-load mode) from two Tian probes; post: benches/loop_post.py

.include ../circuits/jindamp_core.sp
* the extracted core with M5's gate brought out (make pex)
.include ../build/pex/jindamp_core_split.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd  vdd 0 {vdd}
Vcm  cm  0 0.3
* 5 uA reference through 10 MOhm; enabled, cal low, code at mid-scale 100000
Ibias vdd ibias 5u
Rbias vdd ibias 10meg
Ven  en  0 {vdd}
* the logic's mode copy hl, and the load beside 10 kOhm
.param hl=0 cl=100p
Vhl  hl  0 {hl*vdd}
Vcal cal 0 0
Vt5  t5  0 {vdd}
Vt0  t0  0 0
XDUT vdd 0 cm fb out ibias en hl cal t5 t0 t0 t0 t0 t0 comp v1 v1g jindamp_core_split
RL   out cm 10k
CL   out cm {cl}

* each probe: Vtp a b (series, ac in run 1) and Itp 0 b (shunt, ac in run 2)
* probe out: the follower's feedback wire, out (which keeps its load) to fb
Vtpo out fb dc 0 ac 0
Itpo 0   fb dc 0 ac 0
* probe in: v1 to M5's gate (v1g); this break opens the Cm1 loop too, so an
* unstable inner loop that the out probe cannot see fails its margin
Vtpi v1  v1g dc 0 ac 0
Itpi 0   v1g dc 0 ac 0

* M9 and M10 renumber when extracted, so their saturation voltages are read
* from bench copies held at the DFC block's nodes (mm_ok=0: no mismatch draw
* of their own)
Bv2r v2r 0 v = v(xdut.v2)
Bxr  xr  0 v = v(xdut.xdfc_x)
Bpbr pbr 0 v = v(xdut.pbx)
XM9R xr v2r 0 0 sg13_lv_nmos w=1.14u l=0.13u mm_ok=0
XM10R xr pbr vdd vdd sg13_lv_pmos w=1.71u l=0.5u mm_ok=0

.control
set num_threads=1
save v(fb) i(vtpo) v(v1g) i(vtpi) v(out) v(vdd) v(xdut.xdfc_x)
+ @n.xm9r.nsg13_lv_nmos[vdss] @n.xm10r.nsg13_lv_pmos[vdss]
op
* how far the DFC node X sits inside its range (positive: M9, M10 saturated)
let dfc_m9_margin_v = v(xdut.xdfc_x) - @n.xm9r.nsg13_lv_nmos[vdss]
let dfc_m10_margin_v = v(vdd) - v(xdut.xdfc_x) - abs(@n.xm10r.nsg13_lv_pmos[vdss])
echo "dfc_m9_margin_v = $&dfc_m9_margin_v"
echo "dfc_m10_margin_v = $&dfc_m10_margin_v"
* 400 points a decade: a loop near oscillation rings sharply at the in probe
* (96 deg between two points at 100 a decade), and the margins refuse a sweep
* too coarse to follow it
alter @vtpo[acmag]=1
ac dec 400 1 1g
write loop_out_v.raw v(fb) i(vtpo)
alter @vtpo[acmag]=0
alter @itpo[acmag]=1
ac dec 400 1 1g
write loop_out_i.raw v(fb) i(vtpo)
alter @itpo[acmag]=0
alter @vtpi[acmag]=1
ac dec 400 1 1g
write loop_in_v.raw v(v1g) i(vtpi)
alter @vtpi[acmag]=0
alter @itpi[acmag]=1
ac dec 400 1 1g
write loop_in_i.raw v(v1g) i(vtpi)
.endc
.end
