* bias: each line's current in a copy of its consumer's device, xb's level, both modes and EN low

Vdd   vdd 0 {vdd}
Ibias vdd ibias 5u
Ven   en  0 {vdd}
Vhl   hl  0 0
XB vdd 0 ibias en hl nb pb1 pbo pbx pbd xb enb jindamp_bias

* consumers, drains held at their usual levels
* pb1: the tail's 4u/1u unit, into the pair's common source
XC1   c1 pb1 vdd vdd sg13_lv_pmos w=4u l=1u
Vc1   c1 0 0.65
* pbo: MP's 1u/0.25u finger at out
XCO   co pbo vdd vdd sg13_lv_pmos w=1u l=0.25u
Vco   co 0 0.3
* pbx: M10's share at X, near xb
XCX   cx pbx vdd vdd sg13_lv_pmos w=1u l=0.25u
Vcx   cx 0 0.33
* pbd: the trim DAC's reference diode (32 units) and one unit at v1
XDR   pbd pbd vdd vdd sg13_lv_pmos w=0.5u l=10u m=32
XCD   cd pbd vdd vdd sg13_lv_pmos w=0.5u l=10u
Vcd   cd 0 0.45
* nb: M8's lower device, its drain at the self-cascode's midpoint
XCN   cn nb 0 0 sg13_lv_nmos w=11u l=2u ng=2
Vcn   cn 0 0.2

.control
set num_threads=1
* normal mode, then the heavy-load mode; strings, since vectors do not
* outlive their operating-point plot
op
let x = i(vc1)*1e6
set pb1 = "$&x"
let x = i(vcx)*1e6
set pbx = "$&x"
let x = i(vco)*1e6
set pbo = "$&x"
let x = i(vcd)*1e9
set pbd = "$&x"
let x = -i(vcn)*1e6
set nb = "$&x"
let x = v(xb)
set xb = "$&x"
alter vhl dc = {vdd}
op
let pb1_ratio = $pb1/(i(vc1)*1e6)
let pbd_ratio = $pbd/(i(vcd)*1e9)
let nb_ratio = -i(vcn)*1e6/$nb
let pb1_hl_ua = i(vc1)*1e6
let pbx_hl_ua = i(vcx)*1e6
let pbo_hl_ua = i(vco)*1e6
let pbd_hl_na = i(vcd)*1e9
let nb_hl_ua = -i(vcn)*1e6
let xb_hl_v = v(xb)
echo "pb1_ua = $pb1"
echo "pb1_hl_ua = $&pb1_hl_ua"
echo "pb1_ratio = $&pb1_ratio"
echo "pbo_ua = $pbo"
echo "pbo_hl_ua = $&pbo_hl_ua"
echo "pbx_ua = $pbx"
echo "pbx_hl_ua = $&pbx_hl_ua"
echo "pbd_na = $pbd"
echo "pbd_hl_na = $&pbd_hl_na"
echo "pbd_ratio = $&pbd_ratio"
echo "nb_ua = $nb"
echo "nb_hl_ua = $&nb_hl_ua"
echo "nb_ratio = $&nb_ratio"
echo "xb_v = $xb"
echo "xb_hl_v = $&xb_hl_v"
* EN low: the PMOS lines at vdd, the reference node near 0
alter ven dc = 0
alter vhl dc = 0
op
let a = v(vdd) - v(pb1)
let b = v(vdd) - v(pbo)
let a = (a + b + abs(a - b))/2
let b = v(vdd) - v(pbx)
let a = (a + b + abs(a - b))/2
let b = v(vdd) - v(pbd)
let a = (a + b + abs(a - b))/2
let off_line_mv = a*1e3
let off_ibias_mv = v(ibias)*1e3
echo "off_line_mv = $&off_line_mv"
echo "off_ibias_mv = $&off_ibias_mv"
.endc
.end
