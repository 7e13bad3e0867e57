* swing: open-loop gain against the output level (10 kOhm to 0.3 V), the inputs held at 0.3 V by an inverting gain of -1; post: benches/datasheet/swing_post.py

.include ../../circuits/jindamp_core.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd   vdd 0 {vdd}
Vcm   cm  0 0.3
* inp at the common mode through the pin's source impedance
Rinp  cm  inp 100
Cinp  inp 0 1p
* inverting gain of -1 around inn: out = 0.6 V - vset, while both inputs stay
* at 0.3 V, so that the input pair's range does not limit the output.
* 100 kOhm each: 200 kOhm beside the 10 kOhm load
Vset  set 0 dc 0.3 ac 1
Rin   set inn 100k
Rf    out inn 100k
Ibias vdd ibias 5u
Rbias vdd ibias 10meg
Ven   en  0 {vdd}
Vt5   t5  0 {vdd}
XDUT  vdd 0 inp inn out ibias en 0 0 t5 0 0 0 0 0 comp jindamp_core
RL    out cm 10k
CL    out cm 100p

.control
set num_threads=1
save v(out) v(inp) v(inn) v(vdd)
* out from 10 mV to vdd - 10 mV: 10 mV steps within 0.3 V of either rail,
* where the limits lie, 50 mV between; at each level the operating point and
* the open-loop gain at 1 Hz, out over (inp - inn), from one ac point
op
let vdd_v = v(vdd)
set vddv = $&vdd_v
* a plot of its own keeps the table; each analysis makes its own
setplot new
set keep = $curplot
let nmax = floor(($vddv - 0.02)/0.01) + 1
let out_v = vector(nmax)
let aol_db = vector(nmax)
let k = 0
let lvl = 0.01
while lvl < $vddv - 0.005
  let vs = 0.6 - lvl
  set kk = $&k
  alter vset dc = $&vs
  op
  let {$keep}.out_v[$kk] = v(out)
  ac lin 1 1 1
  let {$keep}.aol_db[$kk] = db(v(out)/(v(inp) - v(inn)))
  setplot $keep
  let k = k + 1
  if lvl > 0.295 & lvl < $vddv - 0.345
    let lvl = lvl + 0.05
  else
    let lvl = lvl + 0.01
  end
end
echo out_v aol_db > swing.txt
let n = k
let k = 0
while k < n
  let xo = out_v[k]
  let xg = aol_db[k]
  echo $&xo $&xg >> swing.txt
  let k = k + 1
end
.endc
.end
