* whole: jindamp with its calibration logic as a follower: enable without and with calibration, then a 0.2 V step; post: benches/whole_post.py

.include jindamp.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd   vdd 0 {vdd}
Vcm   cm  0 0.3
* input through 100 Ohm and 1 pF (source and pin), 20 ns edges: 0.3 V through
* both enables, 0.2 V at 23 us, the step to 0.4 V at 25.5 us
Vinp  inx 0 pwl(0 0.3 23u 0.3 23.02u 0.2 25.5u 0.2 25.52u 0.4)
Rinp  inx inp 100
Cinp  inp 0 1p
Ibias vdd ibias 5u
Rbias vdd ibias 10meg
* logic sources with 1 ns edges through 1 kOhm. EN at 0.2 us with CAL low:
* no search, code 100000, the raw offset read before EN falls at 5.1 us. CAL
* at 5.15 us, EN again at 5.3 us (0.2 us before a CLK edge): the search
Ven   enx 0 pwl(0 0 0.2u 0 0.201u {vdd} 5.1u {vdd} 5.101u 0 5.3u 0 5.301u {vdd})
Ren   enx en 1k
Vcal  calx 0 pwl(0 0 5.15u 0 5.151u {vdd})
Rcal  calx cal_en 1k
Vclk  clkx 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
Rclk  clkx clk 1k
XJ    vdd 0 inp out out ibias en clk cal_en done t5 t4 t3 t2 t1 t0 jindamp
RL    out cm 10k
CL    out cm 100p

.control
set num_threads=1
save v(en) v(cal_en) v(done) v(inp) v(out) i(vdd) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(xj.cal)
* the largest step 20 ns (5 ns by default from the print step): the same figures within
* 0.1 uV of offset and 1 % of settling, and a little less time
tran 5n 28u 0 20n
write whole.raw v(en) v(cal_en) v(done) v(inp) v(out) i(vdd) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(xj.cal)
.endc
.end
