* jindamp_bias: one gate line a consumer from the 5 uA reference through simple mirrors; EN low turns every branch off
.subckt jindamp_bias vdd vss ibias en nb pb1 pbo pbx pbd xb
* enable inverter (transistors): enb drives the NMOS pull-down of the reference
XIP  enb  en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
XIN  enb  en   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
* reference diode: 5 uA, W/L 4u/2u, Vgs ~ 0.42 V; L 2u for mirror accuracy
XMB0 ibias ibias vss vss sg13_lv_nmos w=4u l=2u
* EN low: the bench current is sunk here, the reference node sits at 0 V
XMEN ibias enb  vss  vss  sg13_lv_nmos w=1u l=0.13u
* nb: stage 2's own line, 10 kOhm of rppd from the reference node; with M8's
* gate it filters the line and keeps a fault on it off the other branches
XRNB ibias nb   vss  rppd w=0.5u l=19u b=0
* NMOS mirrors, 1:1 (5 uA each), into the PMOS diodes
XMN1 pb1  ibias vss  vss  sg13_lv_nmos w=4u l=2u
XMN2 pbo  ibias vss  vss  sg13_lv_nmos w=4u l=2u
XMN3 pbx  ibias vss  vss  sg13_lv_nmos w=4u l=2u
* DAC branch: 1/8 of a 5 uA mirror, ~0.64 uA into the trim DAC's reference
* diode (32 units of 20 nA, in jindamp_trimdac's array)
XMN4 pbd  ibias vss  vss  sg13_lv_nmos w=0.5u l=2u
* cascode-free simple mirrors: each PMOS diode sets one consumer's line
* pb1: 5 uA in W 4u L 1u; the tail is 4 copies (20 uA)
XPD1 pb1  pb1  vdd  vdd  sg13_lv_pmos w=4u l=1u
* pbo: 5 uA in one 1u/0.25u finger, MP's unit; MP is 84 of them (0.5 mA)
XPD2 pbo  pbo  vdd  vdd  sg13_lv_pmos w=1u l=0.25u
* pbx: as pbo, for the DFC replica M10 and the xb level
XPD3 pbx  pbx  vdd  vdd  sg13_lv_pmos w=1u l=0.25u
* start-up kick for pbd: the DAC line carries ~3 pF of unit gates and only
* 0.64 uA, ~2.6 us from vdd to its level. While enabled and pbd is still high,
* a second 5 uA mirror pulls it down, once per enable: a detector of 16 DAC
* units on pbd (XMDT) outruns its sink (8 Iu) once the units carry half of
* Iu, ~35 mV before pbd's final level; that sets a latch that keeps the kick
* off until EN falls again. Without the latch, a detector left near its
* threshold at steady state fired the kick again every ~1 us.
XMKS kd   ibias vss  vss  sg13_lv_nmos w=4u l=2u
XMKW pbd  kg   kd   vss  sg13_lv_nmos w=1u l=0.13u
XMDT det  pbd  vdd  vdd  sg13_lv_pmos w=0.5u l=10u m=16
* detector sink: XMN4's device four times in series, ~1/4 of its 0.64 uA
* (8 Iu), so its ratio to the detector's 16 Iu holds over corners
XMS1 det  ibias s1   vss  sg13_lv_nmos w=0.5u l=2u
XMS2 s1   ibias s2   vss  sg13_lv_nmos w=0.5u l=2u
XMS3 s2   ibias s3   vss  sg13_lv_nmos w=0.5u l=2u
XMS4 s3   ibias vss  vss  sg13_lv_nmos w=0.5u l=2u
* EN low: det held low, so no gate input floats
XMDL det  enb  vss  vss  sg13_lv_nmos w=0.3u l=0.13u
* latch, in transistors (minimum devices; each node drives two or three
* gates): q = NOR(enb, qb), qb = NOR(det, q); EN low arms it (q = 0), det
* high sets it (q = 1)
XQP1 qn1  enb  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
XQP2 q    qb   qn1  vdd  sg13_lv_pmos w=0.5u l=0.13u
XQN1 q    enb  vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XQN2 q    qb   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XBP1 bn1  det  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
XBP2 qb   q    bn1  vdd  sg13_lv_pmos w=0.5u l=0.13u
XBN1 qb   det  vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XBN2 qb   q    vss  vss  sg13_lv_nmos w=0.3u l=0.13u
* kg = NOR(q, enb, det): kick while enabled, not yet latched, pbd still high
XKP1 kn1  q    vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
XKP2 kn2  enb  kn1  vdd  sg13_lv_pmos w=0.5u l=0.13u
XKP3 kg   det  kn2  vdd  sg13_lv_pmos w=0.5u l=0.13u
XKN1 kg   q    vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XKN2 kg   enb  vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XKN3 kg   det  vss  vss  sg13_lv_nmos w=0.3u l=0.13u
* xb: 10 uA from two copies of the pbx diode's finger into 33 kOhm of rppd:
* 0.33 V, near out's level, so that X sits where the DFC replicas match ML
* and MP and the NMOS of the DFC switch keeps ~0.75 V of drive at 1.08 V. A
* resistor level does not rise with NMOS threshold at cold slow corners, as
* a diode's Vgs did (0.54 to 0.6 V there). Its 33 kOhm is in series with the
* DFC's Rx (30 kOhm) at X.
XPXB xb   pbx  vdd  vdd  sg13_lv_pmos w=2u l=0.25u ng=2
XRXB xb   vss  vss  rppd w=0.5u l=63u b=0
* EN low: PMOS lines to vdd
XPU1 pb1  en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
XPU2 pbo  en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
XPU3 pbx  en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
XPU4 pbd  en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
.ends jindamp_bias
