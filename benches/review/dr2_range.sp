* dr2_range: input and output range of the follower, a .dc sweep of the input from 0 to 0.6 V (review DR-2)

.include ../../circuits/jindamp_core.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd  vdd 0 {vdd}
Vcm  cm  0 0.3
Vin  inp 0 0.3
Ibias vdd ibias 5u
Rbias vdd ibias 10meg
Ven  en  0 {vdd}
Vcal cal 0 0
Vt5  t5  0 {vdd}
Vt0  t0  0 0
* hl = 1: the heavy-load mode, with its 1 nF
.param hl=0 cl=100p
Vhl  hl  0 {hl*vdd}
XDUT vdd 0 inp out out ibias en hl cal t5 t0 t0 t0 t0 t0 comp jindamp_core
RL   out cm 10k
CL   out cm {cl}

* the drawn first stage's devices renumber when extracted, so the tail and
* one M2 unit are read as bench copies held at their nodes' voltages
Bpbr pbr 0 v = v(xdut.pb1)
Btlr tlr 0 v = v(xdut.xs1.tail)
Bg2r g2r 0 v = v(xdut.xs1.g2)
Bv1r v1r 0 v = v(xdut.v1)
XM0R tlr pbr vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XM2R v1r g2r tlr tlr sg13_lv_pmos w=20u l=1u ng=4
* and so do ML and the DFC replica M9 (mm_ok=0: no mismatch draw of their own)
Bv2r v2r 0 v = v(xdut.v2)
Bxr  xr  0 v = v(xdut.xdfc.x)
Bor  or  0 v = v(out)
XMLR or  v2r 0 0 sg13_lv_nmos w=114u l=0.13u ng=57 mm_ok=0
XM9R xr  v2r 0 0 sg13_lv_nmos w=1.14u l=0.13u mm_ok=0

.control
set num_threads=1
save v(vdd) v(out) v(inp) v(tlr) v(v1r) v(xdut.v2) v(xdut.xdfc.x)
+ @n.xm0r.nsg13_lv_pmos[vdss] @n.xm2r.nsg13_lv_pmos[vdss]
+ @n.xmlr.nsg13_lv_nmos[vdss] @n.xm9r.nsg13_lv_nmos[vdss]
dc vin 0 0.6 2m
* follower error (mV) and saturation margins (V; positive: saturated) of the
* tail and M2 (one of its eight units; Vsd - Vsd,sat), ML and the DFC replica
* M9 (Vds - Vds,sat)
let err = (v(out) - v(inp))*1e3
let m_tail = v(vdd) - v(tlr) - abs(@n.xm0r.nsg13_lv_pmos[vdss])
let m_m2 = v(tlr) - v(v1r) - abs(@n.xm2r.nsg13_lv_pmos[vdss])
let m_ml = v(out) - @n.xmlr.nsg13_lv_nmos[vdss]
let m_m9 = v(xdut.xdfc.x) - @n.xm9r.nsg13_lv_nmos[vdss]
meas dc err_0p2_mv find err at=0.2
meas dc err_0p3_mv find err at=0.3
meas dc err_0p4_mv find err at=0.4
meas dc tail_0p4 find m_tail at=0.4
meas dc m2_0p2 find m_m2 at=0.2
meas dc ml_0p2 find m_ml at=0.2
meas dc m9_0p2 find m_m9 at=0.2
meas dc m9_0p4 find m_m9 at=0.4
* the input range over which the error stays within 1 mV of its value at
* 0.3 V; "none" where it stays flat to the end of the sweep
let dev = abs(err - err_0p3_mv)
meas dc flat_lo when dev=1 fall=last from=0 to=0.3
meas dc flat_hi when dev=1 rise=1 from=0.3
.endc
.end
