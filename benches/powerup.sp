* powerup: jindamp with EN, CAL_EN and HEAVY_LOAD strapped to a supply that ramps from 0 in 10 us, as a follower into 10 kOhm || 1 nF
* (tramp: the ramp's time; hlpin = 0 straps HEAVY_LOAD low; cl: the load beside 10 kOhm)

.include jindamp.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tramp=10u hlpin=1 cl=1n
.csparam tstop={65u + tramp}
* the supply and the reference current ramp together
Vdd   vdd 0 pwl(0 0 {tramp} {vdd})
Ibias vdd ibias pwl(0 0 {tramp} 5u)
Rbias vdd ibias 10meg
Vcm   cm  0 0.3
Vinp  inx 0 0.3
Rinp  inx inp 100
Cinp  inp 0 1p

* the three pins strapped to the supply through 1 kOhm
Ren   vdd en 1k
Rcal  vdd cal_en 1k
Ehl   hlp 0 vdd 0 {hlpin}
Rhl   hlp heavy_load 1k

* CLK from the same supply, 1 ns edges, rising at 0.5 us + k us
Vsq   sq 0 pulse(0 1 0.5u 1n 1n 0.499u 1u)
Bclk  clkx 0 v = v(vdd)*v(sq)
Rclk  clkx clk 1k

XJ    vdd 0 inp out out ibias en clk cal_en heavy_load done t5 t4 t3 t2 t1 t0 jindamp
RL    out cm 10k
CL    out cm {cl}

.control
set num_threads=1
save v(vdd) v(done) v(xj.hl) v(out) v(inp)
tran 5n $&tstop 0 20n
* the logic sees the straps high once the supply passes half of its final
* level; done's rise from there, the mode held at done, and the offset over
* the microsecond after the follower's recovery
let half = 0.5*v(vdd)[length(v(vdd)) - 1]
meas tran t_half when v(vdd)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
meas tran hl_v find v(xj.hl) when v(done)=$&half rise=1
let done_us = (t_done - t_half)*1e6
let hl_frac = hl_v/(2*half)
let err = v(out) - v(inp)
let ta = t_done + 1u
let tb = t_done + 2u
meas tran off avg err from=$&ta to=$&tb
let offset_mv = off*1e3
echo "done_us = $&done_us"
echo "hl_frac = $&hl_frac"
echo "offset_mv = $&offset_mv"
.endc
.end
