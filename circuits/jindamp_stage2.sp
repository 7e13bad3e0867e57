* jindamp_stage2: non-inverting second stage, NMOS M5 into a PMOS mirror 1:2 against the sink M8
.subckt jindamp_stage2 vdd vss v1 nb en enb v2
* v1 up -> M5 current up -> M7 current up -> v2 up (+gm2); gm2 = 2 gm5 ~ 0.2 mS
* (0.16 mS in benches/stage2.sp at typical, 0.12 at slow_hot, schematic and
* extracted alike), far above the gm4/2 of the Butterworth sizing (the DFC
* ratio k follows from it)
* M5: half-size copy of stage 1's self-cascode load (11u/2u under 44u/1u) at
* the same current density (M8 sets 2 x I5 = I3), so v1 = d1 at balance at
* every corner and temperature
XM5  m5   v1   vss  vss  sg13_lv_nmos w=5.5u l=2u ng=1
XM5C n6   v1   m5   vss  sg13_lv_nmos w=22u l=1u ng=4
* M6/M7: mirror 1:2, L 0.5u: at 1u the mirror pole gm6/C(n6) sat near 130 MHz
* in the heavy-load mode and cost the loop inside Cm1 ~3 dB of gain margin at
* light loads; |Vgs| ~0.5 V. M7 (4u/0.5u) is drawn as two 2u fingers either
* side of M6, with a dummy at each end of the row
XM6  n6   n6   vdd  vdd  sg13_lv_pmos w=2u l=0.5u ng=1
XM7A v2   n6   vdd  vdd  sg13_lv_pmos w=2u l=0.5u
XM7B v2   n6   vdd  vdd  sg13_lv_pmos w=2u l=0.5u
* M8: ~11 uA sink from the 5 uA reference line, a self-cascode (11u/2u under
* 44u/1u): the stage's gain is gm2 (ro7 || ro8), and a single NMOS at v2 ~
* 0.5 V would hold it near 33 dB. M8 (11u/2u) is drawn as two 5.5u fingers at
* the ends of M8C's row
XM8A m8   nb   vss  vss  sg13_lv_nmos w=5.5u l=2u
XM8B m8   nb   vss  vss  sg13_lv_nmos w=5.5u l=2u
XM8C v2   nb   m8   vss  sg13_lv_nmos w=44u l=1u ng=8
* EN low: v2 to vss and the mirror off, so ML is off and out is left to its
* load. Floating, v2 sat where leakage put it (~0.7 V at slow_cold), ML sank
* the load's current and the operating point had no solution by gmin or
* source stepping. Long clamps: little leakage onto v2 and n6 at 125 C
XOFF2 v2  enb  vss  vss  sg13_lv_nmos w=0.3u l=0.5u
XOFF6 n6  en   vdd  vdd  sg13_lv_pmos w=0.3u l=0.5u
.ends jindamp_stage2
