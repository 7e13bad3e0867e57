* jindamp_bias: one gate line a consumer from the 5 uA reference through simple mirrors; EN low turns every branch off
* jindamp_bias_leg3: three of the DAC branch's 0.5u/2u devices in series, 1/3 of
* one device's current at the same gate (the heavy-load mode's legs)
.subckt jindamp_bias_leg3 d g s b
XU1  d    g    n1   b    sg13_lv_nmos w=0.5u l=2u
XU2  n1   g    n2   b    sg13_lv_nmos w=0.5u l=2u
XU3  n2   g    s    b    sg13_lv_nmos w=0.5u l=2u
.ends jindamp_bias_leg3

.subckt jindamp_bias vdd vss ibias en hl nb pb1 pbo pbx pbd xb enb
* enable inverter: enb also turns stage 2 off
XIP  enb  en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
XIN  enb  en   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
* mode inverter (hl from the logic)
XHP  hlb  hl   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
XHN  hlb  hl   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
* reference diode: 5 uA, W/L 4u/2u, Vgs ~ 0.42 V; L 2u for mirror accuracy
XMB0 ibias ibias vss vss sg13_lv_nmos w=4u l=2u
* EN low: the bench current is sunk here, the reference node sits at 0 V
XMEN ibias enb  vss  vss  sg13_lv_nmos w=1u l=0.13u

* nb: stage 2's line, 10 kOhm of rppd from its diode; with M8's gate it
* filters the line and keeps a fault on it off the other branches
XRNB nbs  nb   vss  rppd w=0.5u l=19u b=0
* nb's diode in the heavy-load mode: 1.4u/2u fed by a copy of pb1's diode
* (0.625 uA), so stage 2 runs at about 0.45 of its current and v1 comes down
* towards d1, which leaves M2 saturated at 0.2 V in (doc/notes/heavy_load_input_range.md)
XSNN nbs  hlb  ibias vss  sg13_lv_nmos w=0.5u l=0.13u
XSNH nbs  hl   nh   vss  sg13_lv_nmos w=0.5u l=0.13u
XSPH ph   hlb  vdd  vdd  sg13_lv_pmos w=2u l=0.13u
XPNH nh   pb1  ph   vdd  sg13_lv_pmos w=4u l=1u
XMNH nh   nh   vss  vss  sg13_lv_nmos w=1.4u l=2u

* mode legs: the switches steer gates only (gn normal, gh heavy load, the
* off line at vss), so no current flows through them and the normal legs
* are untouched (doc/notes/bias_mode_legs.md)
XGN  gn   hlb  ibias vss  sg13_lv_nmos w=0.5u l=0.13u
XGNL gn   hl   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XGH  gh   hl   ibias vss  sg13_lv_nmos w=0.5u l=0.13u
XGHL gh   hlb  vss  vss  sg13_lv_nmos w=0.3u l=0.13u

* NMOS mirrors, 1:1 (5 uA each), into the PMOS diodes
XMN1 pb1  gn   vss  vss  sg13_lv_nmos w=4u l=2u
XMN2 pbo  ibias vss  vss  sg13_lv_nmos w=4u l=2u
XMN3 pbx  ibias vss  vss  sg13_lv_nmos w=4u l=2u
* pb1's mode leg: XMN1 eight times in series, the tail at 1/8
XMH1A pb1 gh   h1a  vss  sg13_lv_nmos w=4u l=2u
XMH1B h1a gh   h1b  vss  sg13_lv_nmos w=4u l=2u
XMH1C h1b gh   h1c  vss  sg13_lv_nmos w=4u l=2u
XMH1D h1c gh   h1d  vss  sg13_lv_nmos w=4u l=2u
XMH1E h1d gh   h1e  vss  sg13_lv_nmos w=4u l=2u
XMH1F h1e gh   h1f  vss  sg13_lv_nmos w=4u l=2u
XMH1G h1f gh   h1g  vss  sg13_lv_nmos w=4u l=2u
XMH1H h1g gh   vss  vss  sg13_lv_nmos w=4u l=2u
* DAC branch: 1/8 of a 5 uA mirror, ~0.64 uA into the trim DAC's reference
* diode (32 units of 20 nA); its mode leg takes 1/3, since at 1/8 the trim
* range fell short of the mode's raw offset (doc/notes/heavy_load_trim_range.md)
XMN4 pbd  gn   vss  vss  sg13_lv_nmos w=0.5u l=2u
XMHD pbd  gh   vss  vss  jindamp_bias_leg3

* PMOS diodes, one a consumer's line
* pb1: 5 uA in W 4u L 1u; the tail is 4 copies (20 uA)
XPD1 pb1  pb1  vdd  vdd  sg13_lv_pmos w=4u l=1u
* pbo: 5 uA in one 1u/0.25u finger, MP's unit; MP is 84 of them (0.5 mA)
XPD2 pbo  pbo  vdd  vdd  sg13_lv_pmos w=1u l=0.25u
* pbx: as pbo, for the DFC replica M10 and the xb level
XPD3 pbx  pbx  vdd  vdd  sg13_lv_pmos w=1u l=0.25u

* start-up kick for pbd: the DAC line carries ~3 pF of unit gates and only
* 0.64 uA, ~2.6 us from vdd to its level. A second 5 uA mirror pulls it down
* until a detector of 16 short DAC units on pbd (XMDT) outruns its sink
* (8 Iu), before pbd's final level, and sets a latch that keeps the kick off
* until EN falls again. Without the latch, a detector left near its
* threshold fired the kick again every ~1 us (doc/notes/bias_startup_dac_line.md).
XMKS kd   ibias vss  vss  sg13_lv_nmos w=4u l=2u
XMKW pbd  kg   kd   vss  sg13_lv_nmos w=1u l=0.13u
* detector: 16 DAC units at half their length (0.5u/5u), drawn as four rows
* of four fingers. At the units' 10u the detector answered as slowly as the
* units themselves and, with the drawn det and pbd wiring, fired ~90 mV past
* pbd's level at slow_hot (doc/notes/bias_startup_extracted.md); at 5u it
* carries about twice a unit's current and fires that much earlier
XMDT1  det pbd vdd vdd sg13_lv_pmos w=0.5u l=5u
XMDT2  det pbd vdd vdd sg13_lv_pmos w=0.5u l=5u
XMDT3  det pbd vdd vdd sg13_lv_pmos w=0.5u l=5u
XMDT4  det pbd vdd vdd sg13_lv_pmos w=0.5u l=5u
XMDT5  det pbd vdd vdd sg13_lv_pmos w=0.5u l=5u
XMDT6  det pbd vdd vdd sg13_lv_pmos w=0.5u l=5u
XMDT7  det pbd vdd vdd sg13_lv_pmos w=0.5u l=5u
XMDT8  det pbd vdd vdd sg13_lv_pmos w=0.5u l=5u
XMDT9  det pbd vdd vdd sg13_lv_pmos w=0.5u l=5u
XMDT10 det pbd vdd vdd sg13_lv_pmos w=0.5u l=5u
XMDT11 det pbd vdd vdd sg13_lv_pmos w=0.5u l=5u
XMDT12 det pbd vdd vdd sg13_lv_pmos w=0.5u l=5u
XMDT13 det pbd vdd vdd sg13_lv_pmos w=0.5u l=5u
XMDT14 det pbd vdd vdd sg13_lv_pmos w=0.5u l=5u
XMDT15 det pbd vdd vdd sg13_lv_pmos w=0.5u l=5u
XMDT16 det pbd vdd vdd sg13_lv_pmos w=0.5u l=5u
* detector sink: XMN4's device four times in series (8 Iu), so its ratio to
* the detector holds over corners; its mode leg scales as the DAC line's
XMS1 det  gn   s1   vss  sg13_lv_nmos w=0.5u l=2u
XMS2 s1   gn   s2   vss  sg13_lv_nmos w=0.5u l=2u
XMS3 s2   gn   s3   vss  sg13_lv_nmos w=0.5u l=2u
XMS4 s3   gn   vss  vss  sg13_lv_nmos w=0.5u l=2u
XMHS1 det gh   hs1  vss  jindamp_bias_leg3
XMHS2 hs1 gh   hs2  vss  jindamp_bias_leg3
XMHS3 hs2 gh   hs3  vss  jindamp_bias_leg3
XMHS4 hs3 gh   vss  vss  jindamp_bias_leg3
* EN low: det held low, so no gate input floats
XMDL det  enb  vss  vss  sg13_lv_nmos w=0.3u l=0.13u
* latch: q = NOR(enb, qb), qb = NOR(det, q); EN low arms it, det sets it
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

* xb: 10 uA from two copies of the pbx diode's finger into 33 kOhm of rppd,
* 0.33 V by design (0.37 to 0.40 V over the corners in benches/bias.sp, where
* the copies carry ~11.7 uA), near out's level, so that X sits where the DFC
* replicas match ML and MP. A resistor level, since a diode's Vgs rose to
* 0.54 to 0.6 V at the cold slow corners and starved the DFC switch's NMOS at
* 1.08 V. XRXB is drawn as three 21u bars in series.
XPXBA xb  pbx  vdd  vdd  sg13_lv_pmos w=1u l=0.25u
XPXBB xb  pbx  vdd  vdd  sg13_lv_pmos w=1u l=0.25u
XRXB xb   vss  vss  rppd w=0.5u l=63u b=0

* EN low: PMOS lines to vdd
XPU1 pb1  en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
XPU2 pbo  en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
XPU3 pbx  en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
XPU4 pbd  en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
.ends jindamp_bias
