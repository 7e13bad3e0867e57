* recon: the reconnection after calibration with out from each rail, then the 0.2 V step (hl = 1: heavy-load mode, 1 nF)

.include ../circuits/jindamp_core.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param hl=0 cl=100p
Vdd   vdd 0 {vdd}
Vcm   cm  0 0.3
Ibias vdd ibias 5u
Rbias vdd ibias 10meg
Ven   en  0 {vdd}
Vhl   hl  0 {hl*vdd}
* the core in calibration at the search's extremes, no logic: code 000000
* drives out to vdd, 111111 to vss. cal falls at 15 us and 55 us with the code
* back at mid-scale 100000, as at the end of a search. Then the input steps
* 0.3 -> 0.2 V at 80 us and 0.2 -> 0.4 V at 90 us (20 ns edges through 100 Ohm
* and 1 pF). Each event is watched for 25 us.
Vcal  cal 0 pwl(0 {vdd} 15u {vdd} 15.001u 0 40u 0 40.001u {vdd} 55u {vdd} 55.001u 0)
Vt5   t5  0 pwl(0 0 15u 0 15.001u {vdd})
Vtl   tl  0 pwl(0 0 40u 0 40.001u {vdd} 55u {vdd} 55.001u 0)
Vinp  inx 0 pwl(0 0.3 80u 0.3 80.02u 0.2 90u 0.2 90.02u 0.4)
Rinp  inx inp 100
Cinp  inp 0 1p
XDUT  vdd 0 inp out out ibias en hl cal t5 tl tl tl tl tl comp jindamp_core
RL    out cm 10k
CL    out cm {cl}

.control
set num_threads=1
save v(out) v(inp) v(cal)
tran 5n 115u 0 20n
* out just before each reconnection: at a rail
meas tran out_before_high find v(out) at=14.99u
meas tran out_before_low find v(out) at=54.99u
echo "out_before_high_v = $&out_before_high"
echo "out_before_low_v = $&out_before_low"
* each event at te: out's final value over te+24..25 us, its largest
* deviation from that over te+20..25 us (a ring that does not die shows
* here), and the last times out is more than 1 mV and 0.1 mV away
meas tran fin_high avg v(out) from=39u to=40u
let dev = abs(v(out) - fin_high)
meas tran dev_high max dev from=35u to=40u
meas tran t_high when dev=1m fall=last from=15u to=40u
meas tran t_high_fine when dev=0.1m fall=last from=15u to=40u
meas tran fin_low avg v(out) from=79u to=80u
let dev = abs(v(out) - fin_low)
meas tran dev_low max dev from=75u to=80u
meas tran t_low when dev=1m fall=last from=55u to=80u
meas tran t_low_fine when dev=0.1m fall=last from=55u to=80u
meas tran fin_step avg v(out) from=114u to=115u
let dev = abs(v(out) - fin_step)
meas tran dev_step max dev from=110u to=115u
meas tran t_step when dev=1m fall=last from=90u to=115u
let recon_high_dev_mv = dev_high*1e3
let recon_high_settle_us = (t_high - 15u)*1e6
let recon_low_dev_mv = dev_low*1e3
let recon_low_settle_us = (t_low - 55u)*1e6
let recon_high_fine_us = (t_high_fine - 15u)*1e6
let recon_low_fine_us = (t_low_fine - 55u)*1e6
let step_dev_mv = dev_step*1e3
let step_settle_us = (t_step - 90.01u)*1e6
echo "recon_high_dev_mv = $&recon_high_dev_mv"
echo "recon_high_settle_us = $&recon_high_settle_us"
echo "recon_low_dev_mv = $&recon_low_dev_mv"
echo "recon_low_settle_us = $&recon_low_settle_us"
echo "recon_high_fine_us = $&recon_high_fine_us"
echo "recon_low_fine_us = $&recon_low_fine_us"
echo "step_dev_mv = $&step_dev_mv"
echo "step_settle_us = $&step_settle_us"
write recon.raw v(out) v(inp) v(cal)
.endc
.end
