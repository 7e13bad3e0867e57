* bias_hl: the heavy-load mode's legs of the bias block: the tail, stage 2's sink and the trim DAC's mid-scale step in both modes

Vdd   vdd 0 {vdd}
Ibias vdd ibias 5u
Rbias vdd ibias 10meg
Ven   en  0 {vdd}
Vhl   hl  0 0
XB vdd 0 ibias en hl nb pb1 pbo pbx pbd xb enb jindamp_bias
* the tail's device on pb1, into the pair's common source (~0.65 V)
XT    dt pb1 vdd vdd sg13_lv_pmos w=16u l=1u ng=4
Vit   dt 0 0.65
* stage 2's sink M8 on nb (self-cascode, from v2 at ~0.5 V)
XM8   m8 nb 0 0 sg13_lv_nmos w=11u l=2u ng=2
XM8C  d8 nb m8 0 sg13_lv_nmos w=44u l=1u ng=8
Vi8   d8 0 0.5
* the trim DAC as pbd's load, its outputs held at v1 = d1 = 0.45 V; the code
* steps 011111 -> 100000, the 2 Iu step at mid-scale
Vt5   t5 0 0
Vtl   tl 0 {vdd}
Vcal  cal 0 0
Vd1   d1 0 0.45
Vv1   v1 0 0.45
XDAC  vdd 0 pbd t5 tl tl tl tl tl cal d1 v1 jindamp_trimdac

.control
set num_threads=1
* net current into v1 (the DAC's correction) at 011111 and 100000 and the
* tail's current, in each mode; kept as strings, since vectors do not outlive
* their operating-point plot
op
let x = i(vv1) - i(vd1)
set n31 = "$&x"
let x = i(vit)*1e6
set tail = "$&x"
let x = -i(vi8)*1e6
set sink = "$&x"
alter vt5 dc = {vdd}
alter vtl dc = 0
op
let x = (i(vv1) - i(vd1) - $n31)*1e9
set step = "$&x"
alter vhl dc = {vdd}
op
let x = i(vv1) - i(vd1)
set n32 = "$&x"
let x = i(vit)*1e6
set tail_hl = "$&x"
let x = -i(vi8)*1e6
set sink_hl = "$&x"
alter vt5 dc = 0
alter vtl dc = {vdd}
op
let step_hl_na = ($n32 - i(vv1) + i(vd1))*1e9
let step_ratio = $step/step_hl_na
let tail_ratio = $tail/$tail_hl
let sink_ratio = $sink/$sink_hl
echo "tail_ua = $tail"
echo "tail_hl_ua = $tail_hl"
echo "tail_ratio = $&tail_ratio"
echo "sink_ua = $sink"
echo "sink_hl_ua = $sink_hl"
echo "sink_ratio = $&sink_ratio"
echo "step_na = $step"
echo "step_hl_na = $&step_hl_na"
echo "step_ratio = $&step_ratio"
.endc
.end
