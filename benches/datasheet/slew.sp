* slew: slew rate of the follower, 10 % to 90 % of a 0.2 V step (0.2 -> 0.4 V and back), both edges

.include ../../circuits/jindamp_core.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd   vdd 0 {vdd}
Vcm   cm  0 0.3
* the widest step inside the input range 0.2 to 0.4 V; 10 ns edges through
* 100 Ohm and 1 pF (source and pin); up at 2 us, down at 6 us (in the
* heavy-load mode, hl = 1 with 1 nF, at 5 us and 15 us)
.param hl=0 cl=100p
.param tup={2u + hl*3u} tdown={6u + hl*9u}
.csparam tup={tup}
.csparam tdown={tdown}
.csparam tend={tdown + 4u + hl*6u}
Vinp  inx 0 pwl(0 0.2 {tup} 0.2 {tup+10n} 0.4 {tdown} 0.4 {tdown+10n} 0.2)
Rinp  inx inp 100
Cinp  inp 0 1p
Ibias vdd ibias 5u
Rbias vdd ibias 10meg
Ven   en  0 {vdd}
Vt5   t5  0 {vdd}
Vhl   hl  0 {hl*vdd}
XDUT  vdd 0 inp out out ibias en hl 0 t5 0 0 0 0 0 comp jindamp_core
RL    out cm 10k
CL    out cm {cl}

.control
set num_threads=1
save v(out) v(inp)
let t = tup - 0.5u
set a1 = "$&t"
let t = tup - 10n
set b1 = "$&t"
let t = tdown - 0.5u
set a2 = "$&t"
let t = tdown - 10n
set b2 = "$&t"
tran 1n $&tend 0 2n
* the output's own levels before each edge (they carry the offset and 1/A)
meas tran vlo avg v(out) from=$a1 to=$b1
meas tran vhi avg v(out) from=$a2 to=$b2
let v10 = vlo + 0.1*(vhi - vlo)
let v90 = vlo + 0.9*(vhi - vlo)
meas tran t_rise trig v(out) val=$&v10 rise=1 targ v(out) val=$&v90 rise=1
meas tran t_fall trig v(out) val=$&v90 fall=1 targ v(out) val=$&v10 fall=1
let slew_rise_v_us = 0.8*(vhi - vlo)/t_rise*1e-6
let slew_fall_v_us = 0.8*(vhi - vlo)/t_fall*1e-6
echo "slew_rise_v_us = $&slew_rise_v_us"
echo "slew_fall_v_us = $&slew_fall_v_us"
.endc
.end
