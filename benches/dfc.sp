* dfc: the DFC block alone, X's level, gm4 = gm9, the replica ratio k and S2's on-resistance

Vdd  vdd 0 {vdd}
* the block's own supply and ground: their currents are M10's and M9's
Vddd vddd 0 {vdd}
Vssd vssd 0 0
* pb as the bias block makes it: 5 uA into its 1u/0.25u PMOS diode
Ipb  pb 0 5u
XPD  pb pb vdd vdd sg13_lv_pmos w=1u l=0.25u
* xb as the bias block makes it: two copies of the diode's finger (10 uA) into
* 33 kOhm of rppd; the source in series steps xb and drives it in the AC run
XPXB xbn pb vdd vdd sg13_lv_pmos w=2u l=0.25u ng=2
XRXB xbn 0 0 rppd w=0.5u l=63u b=0
Vxa  xb xbn dc 0 ac 1
* normal operation: cal low
Vcal cal 0 0
Vcb  calb 0 {vdd}
* v2 where a copy of ML sinks MP's 0.5 mA at out = 0.3 V (set below)
Vv2  v2 0 0.45
Vout out 0 0.3
XML  out v2 0 0 sg13_lv_nmos w=114u l=0.13u ng=57
XDFC vddd vssd v2 pb xb cal calb jindamp_dfc
* copies of M9 and M10 biased as the block's own, for their Vds,sat
EX   xc 0 xdfc.x 0 1
XM9C xc v2 0 0 sg13_lv_nmos w=1.14u l=0.13u
XM10C xc pb vdd vdd sg13_lv_pmos w=1.71u l=0.5u

.control
set num_threads=1
dc vv2 0.3 0.7 1m
let iml = -i(vout)
meas dc v2_v when iml=0.5m
let v2_step = v2_v + 1m
set v2_at = "$&v2_v"
set v2_up = "$&v2_step"
alter vv2 dc = $v2_at
op
let x_v = v(xdfc.x)
let i9 = i(vssd)
let i10 = -i(vddd)
let i9_ua = i9*1e6
let i10_ua = i10*1e6
let k = 0.5m/i9
let m9_margin_v = x_v - @n.xm9c.nsg13_lv_nmos[vdss]
let m10_margin_v = v(vdd) - x_v - abs(@n.xm10c.nsg13_lv_pmos[vdss])
let xb_v = v(xb)
echo "x_v = $&x_v"
echo "xb_v = $&xb_v"
echo "i9_ua = $&i9_ua"
echo "i10_ua = $&i10_ua"
echo "k = $&k"
echo "m9_margin_v = $&m9_margin_v"
echo "m10_margin_v = $&m10_margin_v"
set i9_at = "$&i9"
set x_at = "$&x_v"

* gm9 with X held: I9 moves with v2 and with X, so one step in v2 and one in xb
* give both gm9 and gds9
alter vv2 dc = $v2_up
op
set di_a = "$&i(vssd)"
set dx_a = "$&v(xdfc.x)"
alter vv2 dc = $v2_at
alter vxa dc = 10m
op
let gds9 = (i(vssd) - $i9_at)/(v(xdfc.x) - $x_at)
let gm4_us = (($di_a - $i9_at) - gds9*($dx_a - $x_at))/1m*1e6
let gds9_us = gds9*1e6
echo "gm4_us = $&gm4_us"
echo "gds9_us = $&gds9_us"

* S2 and S2P closed at X's level: xb driven at 100 MHz, where Cm2 ties c2n to
* v2's source, so the current into xb flows on through the switch
alter vxa dc = 0
ac lin 1 100meg 100meg
let s2_ron_ohm = real((v(xdfc.x) - v(xdfc.c2n))/(-i(vxa)))
echo "s2_ron_ohm = $&s2_ron_ohm"
.endc
.end
