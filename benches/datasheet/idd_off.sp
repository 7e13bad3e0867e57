* idd_off: supply current of the whole amplifier with EN low (every bias branch off, logic in reset)

.include ../jindamp.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd   vdd 0 {vdd}
Vcm   cm  0 0.3
* the reference current comes from the microcontroller's own supply (vref), so
* that i(vdd) is the amplifier's alone; with EN low the bias block sinks it
Vref  vref 0 {vdd}
Ibias vref ibias 5u
Rbias vref ibias 10meg
* input at the common mode through the pin's source impedance
Vinp  inx 0 0.3
Rinp  inx inp 100
Cinp  inp 0 1p
* EN, CAL_EN and CLK held low through 1 kOhm (the clock stopped while disabled)
Ven   enx  0 0
Ren   enx  en 1k
Vcal  calx 0 0
Rcal  calx cal_en 1k
Rhl   heavy_load 0 1k
Vclk  clkx 0 0
Rclk  clkx clk 1k
XJ    vdd 0 inp out out ibias en clk cal_en heavy_load done t5 t4 t3 t2 t1 t0 jindamp
RL    out cm 10k
CL    out cm 100p

.control
set num_threads=1
save i(vdd) i(vref) v(out) v(done)
* 10 us with nothing moving: the reading is the last microsecond's mean
tran 10n 10u 0 100n
meas tran idd_off_a avg i(vdd) from=9u to=10u
meas tran iref_off_a avg i(vref) from=9u to=10u
* what OUT sinks from its load (stage 2 holds ML off)
meas tran out_off_v avg v(out) from=9u to=10u
let idd_off_na = -idd_off_a*1e9
let ibias_pin_ua = -iref_off_a*1e6
let out_off_na = (0.3 - out_off_v)/10k*1e9
echo "idd_off_na = $&idd_off_na"
echo "ibias_pin_ua = $&ibias_pin_ua"
echo "out_off_na = $&out_off_na"
.endc
.end
