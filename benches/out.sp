* out: the output stage alone, MP's current, gmL, Cm1 through S1 and S1's on-resistance, out held at 0.3 V

Vdd  vdd 0 {vdd}
* the stage's own supply, whose current is MP's
Vdds vdds 0 {vdd}
* pb as the bias block makes it (pbo): 5 uA into its 1u/0.25u PMOS diode
Ipb  pb 0 5u
XPD  pb pb vdd vdd sg13_lv_pmos w=1u l=0.25u
* normal operation: S1 closed, S1S open
Vcal cal 0 0
Vcb  calb 0 {vdd}
Vv2  v2 0 0.45
* v1 at its level in the loop; the AC drive for Cm1 and S1
Vv1  v1 0 DC 0.3 AC 1
* out held; the source's current is MP's less ML's (positive: out draws from it)
Vout out 0 0.3
XO   vdds 0 v2 v1 pb out cal calb jindamp_out

.control
set num_threads=1
* gmL where ML sinks MP's current (Vout's current crosses zero); 0.25 mV steps
dc vv2 0.25 0.75 0.25m
let iout = i(vout)
let mp = -i(vdds)
let gml = -deriv(iout)
meas dc v2_at_balance when iout=0 cross=1
meas dc mp_at_balance find mp when iout=0 cross=1
meas dc gml_at_balance find gml when iout=0 cross=1
let mp_current_ma = mp_at_balance*1e3
let gml_ms = gml_at_balance*1e3
let v2_v = v2_at_balance
echo "mp_current_ma = $&mp_current_ma"
echo "gml_ms = $&gml_ms"
echo "v2_v = $&v2_v"

* Cm1 from v1 to out through S1, at 100 kHz; S1's resistance from the real part
* of v1 over the current into out at 10 MHz, where Cm1 is 1.4 kOhm
alter vv2 dc = $&v2_v
ac dec 1 100k 10Meg
let y = i(vout)
let cm1 = imag(y[0])/(2*pi*100e3)
let cm1_pf = cm1*1e12
let z10 = 1/y[2]
let s1_ron_kohm = real(z10)*1e-3
echo "cm1_pf = $&cm1_pf"
echo "s1_ron_kohm = $&s1_ron_kohm"
.endc
.end
