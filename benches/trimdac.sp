* trimdac: the trim DAC alone, its transfer over codes 0..63, headroom, code-edge charge and pb start-up

Vdd vdd 0 {vdd}
Vss vss 0 0

* the bias block's feed into the DAC's reference diode (no start-up kick here)
Iref pb 0 DC 0.64u

* first-stage mirror nodes, held; the sources' currents are the DAC's outputs
* (positive: into the node)
Vd1 d1 0 0.45
Vv1 v1 0 0.45

* code as a voltage: DC value swept 0..63; in the transient 31 -> 32 at 0.5 us, back at 1.5 us
Vcode code 0 DC 0 PWL(0 31 0.5u 31 0.55u 32 1.5u 32 1.55u 31)
Vcal calsel 0 0
* bench-only decoder: bit k = floor(n / 2^k) mod 2, full swing
Bb5 b5 0 V={vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
Bb4 b4 0 V={vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
Bb3 b3 0 V={vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
Bb2 b2 0 V={vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
Bb1 b1 0 V={vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
Bb0 b0 0 V={vdd}*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
Bbc bc 0 V={vdd}*v(calsel)
* the search logic drives the block through kit cells: 50 ps RC to soften the
* decoder's jumps, then a sg13g2_buf_1 for each input
Rb5 b5 b5f 10k
Cb5 b5f 0 5f
Rb4 b4 b4f 10k
Cb4 b4f 0 5f
Rb3 b3 b3f 10k
Cb3 b3f 0 5f
Rb2 b2 b2f 10k
Cb2 b2f 0 5f
Rb1 b1 b1f 10k
Cb1 b1f 0 5f
Rb0 b0 b0f 10k
Cb0 b0f 0 5f
Rbc bc bcf 10k
Cbc bcf 0 5f
Xg5 t5 b5f vdd vss sg13g2_buf_1
Xg4 t4 b4f vdd vss sg13g2_buf_1
Xg3 t3 b3f vdd vss sg13g2_buf_1
Xg2 t2 b2f vdd vss sg13g2_buf_1
Xg1 t1 b1f vdd vss sg13g2_buf_1
Xg0 t0 b0f vdd vss sg13g2_buf_1
Xgc cal bcf vdd vss sg13g2_buf_1

Xdac vdd vss pb t5 t4 t3 t2 t1 t0 cal d1 v1 jindamp_trimdac

.options method=gear reltol=1e-4

.control
set num_threads=1
let gm1 = 200e-6

* --- static transfer: codes 0..63 (inner) for cal 0 and 1 (outer): unit current,
* LSB (also at gm1 = 200 uS), DNL and INL (endpoint line), the 011111 -> 100000
* step, d1 + v1 and its spread, v1 - d1 at chosen codes (ideal (2C - 63 - K) Iu at
* code C, cal K), and what cal = 1 moves the net current by (ideal -Iu) ---
dc vcode 0 63 1 vcal 0 1 1
let inet = i(vv1) - i(vd1)
let itot = i(vv1) + i(vd1)
let n0 = inet[0,63]
let n1 = inet[64,127]
let lsb = (n0[63] - n0[0]) / 63
let st = n0[1,63] - n0[0,62]
let dnl = st / lsb - 1
let cvec = vector(64)
let inl = (n0 - n0[0]) / lsb - cvec
let t0v = itot[0,63]
let hv = n1 - n0
let iu_na = lsb / 2 * 1e9
let lsb_na = lsb * 1e9
let lsb_mv = lsb / gm1 * 1e3
let dnl_max_lsb = vecmax(abs(dnl))
let inl_max_lsb = vecmax(abs(inl))
let mid_step_lsb = st[31] / lsb
let mid_dnl_mv = (st[31] - lsb) / gm1 * 1e3
let total_na = mean(t0v) * 1e9
let total_dcode_na = (vecmax(t0v) - vecmin(t0v)) * 1e9
let half_na = mean(hv) * 1e9
let half_spread_na = (vecmax(hv) - vecmin(hv)) * 1e9
* kept as a string: vectors do not outlive their analysis plot
set lsbv = "$&lsb"
echo "iu_na = $&iu_na"
echo "lsb_na = $&lsb_na"
echo "lsb_mv = $&lsb_mv"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "mid_step_lsb = $&mid_step_lsb"
echo "mid_dnl_mv = $&mid_dnl_mv"
echo "total_na = $&total_na"
echo "total_dcode_na = $&total_dcode_na"
let a = n0[0] * 1e9
echo "net_c0_cal0_na = $&a"
let a = n1[0] * 1e9
echo "net_c0_cal1_na = $&a"
let a = n0[31] * 1e9
echo "net_c31_cal0_na = $&a"
let a = n1[31] * 1e9
echo "net_c31_cal1_na = $&a"
let a = n0[32] * 1e9
echo "net_c32_cal0_na = $&a"
let a = n1[32] * 1e9
echo "net_c32_cal1_na = $&a"
let a = n0[63] * 1e9
echo "net_c63_cal0_na = $&a"
let a = n1[63] * 1e9
echo "net_c63_cal1_na = $&a"
echo "half_na = $&half_na"
echo "half_spread_na = $&half_spread_na"

* --- headroom: the level of v1 (code 63, cal 0) and d1 (code 0, cal 1) where the
* full-scale current falls 1 % below its value at 0.45 V; its change 0.35 to 0.6 V ---
alter vcal dc = 0
alter vcode dc = 63
dc vv1 0.3 1.1 0.005
let thr = 0.99 * i(vv1)[30]
meas dc vsat_v1_v when i(vv1) = $&thr fall = 1
let total_dv_pct = (i(vv1)[60] - i(vv1)[10]) / i(vv1)[30] * 100
echo "vsat_v1_v = $&vsat_v1_v"
echo "total_dv_pct = $&total_dv_pct"
alter vcal dc = 1
alter vcode dc = 0
dc vd1 0.3 1.1 0.005
let thr = 0.99 * i(vd1)[30]
meas dc vsat_d1_v when i(vd1) = $&thr fall = 1
echo "vsat_d1_v = $&vsat_d1_v"

alter vcal dc = 0

* --- glitch: 31 -> 32 at 0.5 us, 32 -> 31 at 1.5 us (the decoder flips 25 ns later):
* charge beyond the ideal step into v1 and d1, and v1's settling to 0.05 LSB ---
alter vcode dc = 31
tran 1n 2.5u 0 1n
meas tran qv1u integ i(vv1) from = 0.45u to = 1.4u
meas tran qd1u integ i(vd1) from = 0.45u to = 1.4u
meas tran qv1d integ i(vv1) from = 1.45u to = 2.4u
meas tran qd1d integ i(vd1) from = 1.45u to = 2.4u
meas tran iv1a find i(vv1) at = 0.45u
meas tran id1a find i(vd1) at = 0.45u
meas tran iv1b find i(vv1) at = 1.4u
meas tran id1b find i(vd1) at = 1.4u
meas tran iv1c find i(vv1) at = 2.4u
meas tran id1c find i(vd1) at = 2.4u
* charge beyond the ideal step at the decoder's flip: 75 ns before, 875 ns after
let glitch_up_v1_fc = (qv1u - iv1a * 75n - iv1b * 875n) * 1e15
let glitch_up_d1_fc = (qd1u - id1a * 75n - id1b * 875n) * 1e15
let glitch_dn_v1_fc = (qv1d - iv1b * 75n - iv1c * 875n) * 1e15
let glitch_dn_d1_fc = (qd1d - id1b * 75n - id1c * 875n) * 1e15
echo "glitch_up_v1_fc = $&glitch_up_v1_fc"
echo "glitch_up_d1_fc = $&glitch_up_d1_fc"
echo "glitch_dn_v1_fc = $&glitch_dn_v1_fc"
echo "glitch_dn_d1_fc = $&glitch_dn_d1_fc"
let dev = abs(i(vv1) - iv1b) / $lsbv
meas tran tlast when dev = 0.05 fall = last from = 0.45u to = 1.4u
let settle_ns = (tlast - 0.525u) * 1e9
echo "settle_ns = $&settle_ns"

* --- pb start-up: the reference current steps on at 0.1 us; time for d1 + v1 to
* come within 2 % of final ---
alter iref dc = 0
alter @vcode[pwl] = [ 0 31 10u 31 ]
alter @iref[pulse] = [ 0 0.64u 0.1u 1n 1n 10u 20u ]
tran 2n 4u
let itot = i(vv1) + i(vd1)
meas tran itotf find itot at = 4u
let dev = abs(itot - itotf) / itotf
meas tran tst when dev = 0.02 fall = last
let pb_settle_us = (tst - 0.1u) * 1e6
echo "pb_settle_us = $&pb_settle_us"
.endc

.end
