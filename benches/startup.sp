* startup: the bias block from EN with its consumers, every branch current watched (settle_us: from EN to the last branch within 2%)

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd   vdd 0 {vdd}
* the 5 uA reference through 10 MOhm; EN a 0.2 ns logic edge through 1 kOhm
Ibias vdd ibias 5u
Rbias vdd ibias 10meg
Ven   enx 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 1 2)
Ren   enx en 1k
* hl = 1: the heavy-load mode. The logic reads the pin at the synchronised
* EN's first clock edge, so the bias starts in the normal mode and switches
* 2 us after EN at the earliest (the first decision comes 9 us later)
.param hl=0 tsw=2.5u
Vhl   hl 0 pwl(0 0 {tsw} 0 {tsw+0.2n} {hl*vdd})
XB vdd 0 ibias en hl nb pb1 pbo pbx pbd xb enb jindamp_bias

* consumers, held at their operating drain levels
* stage 1 tail (into the pair's common source, ~0.65 V)
XT   dt pb1 vdd vdd sg13_lv_pmos w=16u l=1u ng=4
Vit  dt 0 0.65
* output stage MP (into out, 0.3 V)
XMP  dp pbo vdd vdd sg13_lv_pmos w=84u l=0.25u ng=84
Vimp dp 0 0.3
* DFC M10 (into X, ~0.45 V)
XM10 dx pbx vdd vdd sg13_lv_pmos w=1.71u l=0.5u
Vim10 dx 0 0.45
* stage 2 sink M8 (self-cascode, from v2, ~0.5 V)
XM8  m8 nb 0 0 sg13_lv_nmos w=11u l=2u ng=2
XM8C d8 nb m8 0 sg13_lv_nmos w=44u l=1u ng=8
Vim8 vdd d8 0
* trim DAC: the block itself (its reference diode and units on pbd, the
* wiring too once it is drawn), code 100000, its outputs held at v1 = d1 =
* 0.33 V; the branch's current is d1's plus v1's
Vthi thi 0 {vdd}
Vtlo tlo 0 0
XDAC vdd 0 pbd thi tlo tlo tlo tlo tlo tlo dd1 dv1 jindamp_trimdac
Vid1 dd1 0 0.33
Viv1 dv1 0 0.33
* xb: the DFC's Rx (60 kOhm) to X at 0.45 V
XRX  xl xb 0 rppd w=0.5u l=115u b=0
Vix  xl 0 0.45

* the heavy-load mode's DAC line settles slowly at 1/8 (80 nA into ~3.5 pF):
* a longer run there, read over its last 0.5 us as before
.csparam tstop={4u + hl*16u}
.csparam mode={hl}
.csparam tsw={tsw}

.control
set num_threads=1
let tfin = tstop - 0.5u
tran 2n $&tstop
let it=i(vit)
let imp=i(vimp)
let im10=i(vim10)
let im8=i(vim8)
let idu=i(vid1)+i(viv1)
let ix=-i(vix)
meas tran t_en when v(en)={vdd/2} rise=1
* each branch's final current: its mean over the run's last 0.5 us
foreach br it imp im10 im8 idu ix
  meas tran fin_$br avg $br from=$&tfin to=$&tstop
  let err_$br = abs($br/fin_$br - 1)
  meas tran ts_$br when err_$br=0.02 fall=last
end
let settle = max(ts_it, ts_imp)
let settle = max(settle, ts_im10)
let settle = max(settle, ts_im8)
let settle = max(settle, ts_idu)
let settle = max(settle, ts_ix)
let settle_us = (settle - t_en)*1e6
print fin_it fin_imp fin_im10 fin_im8 fin_idu fin_ix
echo "settle_us = $&settle_us"
if mode > 0.5
  let switch_settle_us = (settle - tsw)*1e6
  echo "switch_settle_us = $&switch_settle_us"
end
.endc
.end
