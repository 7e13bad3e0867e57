* drift: offset drift of the follower after a calibration at 27 C, code held at -40 and 125 C

.include ../circuits/jindamp_core.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd  vdd 0 {vdd}
Vcm  cm  0 0.3
Ibias vdd ibias 5u
Rbias vdd ibias 10meg
Ven  en  0 {vdd}
Vcal cal 0 0
* the code as a voltage, decoded into t5..t0 by bench sources
Vcode code 0 32
Bt5  t5 0 V = {vdd}*(floor(v(code)/32) - 2*floor(v(code)/64))
Bt4  t4 0 V = {vdd}*(floor(v(code)/16) - 2*floor(v(code)/32))
Bt3  t3 0 V = {vdd}*(floor(v(code)/8) - 2*floor(v(code)/16))
Bt2  t2 0 V = {vdd}*(floor(v(code)/4) - 2*floor(v(code)/8))
Bt1  t1 0 V = {vdd}*(floor(v(code)/2) - 2*floor(v(code)/4))
Bt0  t0 0 V = {vdd}*(floor(v(code)) - 2*floor(v(code)/2))
XDUT vdd 0 cm out out ibias en 0 cal t5 t4 t3 t2 t1 t0 comp jindamp_core
RL   out cm 10k
CL   out cm 100p

.control
set num_threads=1
* the calibration, done statically: the code nearest the zero of out - inp
* is the one the search ends on (its half-LSB unit centres the residual).
* Codes at their middles (x.5), so each step is read away from its edge; a
* bisection between 0 and 63 finds the two codes around the zero, and of those
* the one nearer to it, as a sweep of every code with its zero crossing
* interpolated would (xstar)
set clo = 0
set chi = 63
alter vcode dc = 0.5
op
let o = (v(out) - v(cm))*1e3
set olo = "$&o"
alter vcode dc = 63.5
op
let o = (v(out) - v(cm))*1e3
set ohi = "$&o"
echo "off_lo = $olo"
echo "off_hi = $ohi"
let same = $olo*$ohi
if same > 0
  echo "drift: out - inp keeps its sign from code 0 to 63, no calibration"
  quit 1
end
while $chi - $clo > 1
  let m = floor(($clo + $chi)/2)
  set mid = "$&m"
  alter vcode dc = $mid + 0.5
  op
  let o = (v(out) - v(cm))*1e3
  let same = o*$olo
  if same > 0
    set clo = "$mid"
    set olo = "$&o"
  else
    set chi = "$mid"
    set ohi = "$&o"
  end
end
let xstar = $clo + 0.5 + $olo/($olo - $ohi)
echo "xstar = $&xstar"
let code = floor(xstar)
set codes = $&code
echo "code = $&code"
if code > $clo
  set o27 = "$ohi"
else
  set o27 = "$olo"
end
dc vcode 32.5 32.5 1
let mid = (v(out) - v(cm))*1e3
set omid = $&mid
alter vcode dc = $codes + 0.5
option temp=-40
op
let offm40 = (v(out) - v(cm))*1e3
set om40 = $&offm40
option temp=125
op
let off125 = (v(out) - v(cm))*1e3
let hi = max($o27, max($om40, off125))
let lo = min($o27, min($om40, off125))
* box drift over -40 to 125 C; the correction is what the code applies against mid-scale
let uv_per_c = (hi - lo)/165*1e3
let correction_mv = $omid - $o27
echo "offset_27_mv = $o27"
echo "offset_m40_mv = $om40"
echo "offset_125_mv = $&off125"
echo "correction_mv = $&correction_mv"
echo "uv_per_c = $&uv_per_c"
.endc
.end
