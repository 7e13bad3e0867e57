* en_done: time from EN rising to DONE rising, the whole amplifier with its logic, without and with calibration

.include ../jindamp.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd   vdd 0 {vdd}
Vcm   cm  0 0.3
* the follower at the common mode, where it calibrates
Vinp  inx 0 0.3
Rinp  inx inp 100
Cinp  inp 0 1p
Ibias vdd ibias 5u
Rbias vdd ibias 10meg
* CLK rises at 0.5 us + k us. EN rises 10 ns after a CLK edge, the slowest
* phase (the two-flop synchroniser waits almost a whole period): at 0.51 us
* with CAL_EN low, and again at 7.51 us with CAL_EN high (from 7.05 us)
Ven   enx 0 pwl(0 0 0.51u 0 0.511u {vdd} 7u {vdd} 7.001u 0 7.51u 0 7.511u {vdd})
Ren   enx en 1k
Vcal  calx 0 pwl(0 0 7.05u 0 7.051u {vdd})
Rcal  calx cal_en 1k
Vclk  clkx 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
Rclk  clkx clk 1k
XJ    vdd 0 inp out out ibias en clk cal_en done t5 t4 t3 t2 t1 t0 jindamp
RL    out cm 10k
CL    out cm 100p

.control
set num_threads=1
save v(en) v(done) v(cal_en) v(vdd)
tran 5n 27u 0 20n
let half = 0.5*v(vdd)[0]
meas tran t_plain trig v(en) val=$&half rise=1 targ v(done) val=$&half rise=1
meas tran t_cal trig v(en) val=$&half rise=2 targ v(done) val=$&half rise=2
let en_done_us = t_plain*1e6
let en_done_cal_us = t_cal*1e6
echo "en_done_us = $&en_done_us"
echo "en_done_cal_us = $&en_done_cal_us"
.endc
.end
