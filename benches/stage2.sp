* stage2: the second stage alone, its transconductance with v2 held at 0.45 V, the sink current and the EN-low clamp

Vdd  vdd 0 {vdd}
Vss  vss 0 0
* nb as the bias block makes it: 5 uA into its NMOS diode (W 4u L 2u)
Inb  vdd nb 5u
XNB  nb nb 0 0 sg13_lv_nmos w=4u l=2u
Ven  en 0 {vdd}
Venb enb 0 0
Vv1  v1 0 0.4
* v2 held at ML's gate level; the source's current is the stage's output
Vv2  v2 0 0.45
XS2  vdd vss v1 nb en enb v2 jindamp_stage2
* EN low: the bias lines are off (nb and v1 at vss) and only the clamp holds v2
XSO  vdd vss 0 0 0 vdd v2o jindamp_stage2

.control
set num_threads=1
* gm2: current into v2 per volt of v1, where the stage's output current is zero;
* at v1 = 0 M5 and the mirror are off, so the held source carries M8 alone
dc vv1 0 0.7 1m
let iout = i(vv2)
let gout = deriv(iout)
meas dc v1_bal_v when iout=0
meas dc gm2_s find gout at=$&v1_bal_v
let gm2_us = gm2_s*1e6
let i8_ua = -iout[0]*1e6
echo "gm2_us = $&gm2_us"
echo "i8_ua = $&i8_ua"
op
let v2_off_mv = v(v2o)*1e3
echo "v2_off_mv = $&v2_off_mv"
.endc
.end
