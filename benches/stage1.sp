* stage1: the first stage alone, its transconductance and tail current with v1 held at d1's level

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd  vdd 0 {vdd}
* the stage's own supply, whose current is the tail's
Vds1 vdds 0 {vdd}
* pb as the bias block makes it: 5 uA into its PMOS diode (W 4u L 1u)
Ipb  pb 0 5u
XPD  pb pb vdd vdd sg13_lv_pmos w=4u l=1u
* inputs about the 0.3 V common mode, normal operation (cal low)
Vcm  cm 0 0.3
Vid  inp cm 0
Eid  inn cm inp cm -1
Vcal cal 0 0
Vcb  calb 0 {vdd}
XS1  vdds 0 inp inn cal calb pb v1 d1 jindamp_stage1
* v1 held at d1's level by a source whose current is the stage's output
Ev1  v1r 0 d1 0 1
Vv1  v1r v1 0
* the second stage's input on v1 (M5's self-cascode gates), as its load
XL5  m5 v1 0 0 sg13_lv_nmos w=5.5u l=2u
XL5C vdd v1 m5 0 sg13_lv_nmos w=22u l=1u ng=4

.control
set num_threads=1
* gm1: current drawn out of v1 per volt of inp - inn = 2 vid (+-2 mV);
* positive where inp up pulls v1 down, the polarity that the loop needs
dc vid -1m 1m 0.5m
let iout = i(vv1)
let gm = (iout[4] - iout[0]) / 4m
let gm1_us = gm*1e6
let out_current_na = iout[2]*1e9
echo "gm1_us = $&gm1_us"
echo "out_current_na = $&out_current_na"
op
let itail_ua = -i(vds1)*1e6
let d1_v = v(d1)
echo "itail_ua = $&itail_ua"
echo "d1_v = $&d1_v"
.endc
.end
