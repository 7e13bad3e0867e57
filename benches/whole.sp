* whole: jindamp with its calibration logic as a follower: enable without and with calibration, then a 0.2 V step (hl = 1: heavy-load mode, 1 nF); post: benches/whole_post.py

.include jindamp.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd   vdd 0 {vdd}
Vcm   cm  0 0.3
* the heavy-load mode (heavy_load high, 1 nF) waits longer for each decision
* and for the output's recovery: its events come later (te1: EN's first fall,
* tin: the input leaves 0.3 V, tstep: the step, tstop: the run's end)
.param hl=0 cl=100p
.param te1={5.1u + hl*5u} tin={23u + hl*47u} tstep={tin + 2.5u + hl*2.5u}
.csparam tstop={28u + hl*60u}
* input through 100 Ohm and 1 pF (source and pin), 20 ns edges: 0.3 V through
* both enables, 0.2 V at tin, the step to 0.4 V at tstep
Vinp  inx 0 pwl(0 0.3 {tin} 0.3 {tin+20n} 0.2 {tstep} 0.2 {tstep+20n} 0.4)
Rinp  inx inp 100
Cinp  inp 0 1p
Ibias vdd ibias 5u
Rbias vdd ibias 10meg
* logic sources with 1 ns edges through 1 kOhm. EN at 0.2 us with CAL low:
* no search, code 100000, the raw offset read before EN falls at te1. CAL
* 50 ns later, EN again 0.2 us after te1 (0.2 us before a CLK edge): the search
Ven   enx 0 pwl(0 0 0.2u 0 0.201u {vdd} {te1} {vdd} {te1+1n} 0 {te1+0.2u} 0 {te1+0.201u} {vdd})
Ren   enx en 1k
Vcal  calx 0 pwl(0 0 {te1+50n} 0 {te1+51n} {vdd})
Rcal  calx cal_en 1k
Vhl   hlx 0 {hl*vdd}
Rhl   hlx heavy_load 1k
* CLK at 1 MHz, rising at 0.5 us + k tclk (tclk: its period, set apart from 1 us
* only to try the calibration clock's range)
.param tclk=1u
Vclk  clkx 0 pulse(0 {vdd} 0.5u 1n 1n {tclk/2 - 1n} {tclk})
Rclk  clkx clk 1k
XJ    vdd 0 inp out out ibias en clk cal_en heavy_load done t5 t4 t3 t2 t1 t0 jindamp
RL    out cm 10k
CL    out cm {cl}

.control
set num_threads=1
save v(en) v(cal_en) v(done) v(inp) v(out) i(vdd) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(xj.cal) v(clk)
* the largest step 20 ns (5 ns by default from the print step): the same figures within
* 0.1 uV of offset and 1 % of settling, and a little less time
tran 5n $&tstop 0 20n
write whole.raw v(en) v(cal_en) v(done) v(inp) v(out) i(vdd) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(xj.cal) v(clk)
.endc
.end
