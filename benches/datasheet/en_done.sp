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
* with CAL_EN low, and again at te2 with CAL_EN high (from te2 - 0.46 us).
* The heavy-load mode (hl = 1, 1 nF) takes longer for both.
.param hl=0 cl=100p
.param te2={7.51u + hl*5u}
.csparam tstop={27u + hl*48u}
Ven   enx 0 pwl(0 0 0.51u 0 0.511u {vdd} {te2-0.51u} {vdd} {te2-0.509u} 0 {te2} 0 {te2+1n} {vdd})
Ren   enx en 1k
Vcal  calx 0 pwl(0 0 {te2-0.46u} 0 {te2-0.459u} {vdd})
Rcal  calx cal_en 1k
Vhl   hlx 0 {hl*vdd}
Rhl   hlx heavy_load 1k
Vclk  clkx 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
Rclk  clkx clk 1k
XJ    vdd 0 inp out out ibias en clk cal_en heavy_load done t5 t4 t3 t2 t1 t0 jindamp
RL    out cm 10k
CL    out cm {cl}

.control
set num_threads=1
save v(en) v(done) v(cal_en) v(vdd)
tran 5n $&tstop 0 20n
let half = 0.5*v(vdd)[0]
meas tran t_plain trig v(en) val=$&half rise=1 targ v(done) val=$&half rise=1
meas tran t_cal trig v(en) val=$&half rise=2 targ v(done) val=$&half rise=2
let en_done_us = t_plain*1e6
let en_done_cal_us = t_cal*1e6
echo "en_done_us = $&en_done_us"
echo "en_done_cal_us = $&en_done_cal_us"
.endc
.end
