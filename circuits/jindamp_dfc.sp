* jindamp_dfc: damping-factor-control block, M9/M10 replicas of ML/MP at k = 100 with Cm2, S2 and Rx
.subckt jindamp_dfc vdd vss v2 pb xb cal calb
* M9 senses v2 and drives X; Cm2 returns X to v2, so above 1/(2 pi Rx Cm2) it
* loads v2 with gm4 = gm9 (damping) and at DC it is open. With gm2 ~ 0.2 mS
* the inner pair's damping zeta = gm4 CL / (2 sqrt(C2 CL gm2 gmL)) reaches 0.7
* at gm4 ~ 70 uS, k = gmL/gm4 ~ 115; the loop bench's k sweep (25 to 570) puts
* the largest gain margin at k = 45 to 100: k = 100
* M9: ML's 2u/0.13u finger at k = 100 (114u/100 = 1.14u); I9 ~ 5 uA,
* gm4 ~ 84 uS; L kept at ML's so the replica tracks it
XM9  x    v2   vss  vss  sg13_lv_nmos w=1.14u l=0.13u
* M10: MP's share at k = 100 from pb's 1u/0.25u diode: 1.71u/0.5u is ~0.85
* of the diode's W/L (~4.3 uA by the ratio, 5.6 uA in benches/dfc.sp at
* typical, schematic and extracted alike); L 0.5u for matching (sigma(Vth) 2.4 mV)
XM10 x    pb   vdd  vdd  sg13_lv_pmos w=1.71u l=0.5u
* Rx: 30 kOhm of rppd, in series with xb's 33 kOhm: 1/(2 pi 63k Cm2) =
* 0.32 MHz <= GB/10. Upper bound: 3 sigma of the M9/M10 current difference
* (~2.6 uA, M9's sigma(Vth) 10 mV times gm9) times 63 kOhm is 0.17 V, which
* leaves M9 (Vds,sat ~ 0.1 V, X at 0.33 V) and M10 saturated
XRX  x    xb   vss  rppd w=0.5u l=57.4u b=0
* S2: series switch beside X (~0.33 V), a transmission gate: the NMOS keeps
* ~0.75 V of drive at 1.08 V (L 0.3u: lower threshold than at 0.13u), the
* PMOS takes over as X rises; open in cal. Ron 0.21 kOhm at typical and
* 0.46 kOhm at slow_cold and slow_hot with X at ~0.4 V (benches/dfc.sp,
* schematic and extracted); over 5 mismatch seeds at slow_cold X reached
* 0.52 V and Ron 1.1 kOhm, inside the switches' 2 kOhm budget
XS2  c2n  calb x    vss  sg13_lv_nmos w=10u l=0.3u ng=4
XS2P c2n  cal  x    vdd  sg13_lv_pmos w=10u l=0.3u ng=4
* S2s: in calibration ties Cm2's freed plate to v2, so Cm2 carries no current
XS2S c2n  cal  v2   vss  sg13_lv_nmos w=1u l=0.13u
* Cm2: 8 pF, between C2 (~0.15 pF; the seed design oscillated with its Cm2
* below C2) and Cm1 (11.7 pF), large so that Rx can be small; four
* 36.5u x 36.5u MIM units, two by two; top plates on v2
XCM2A v2  c2n  cap_cmim w=36.5u l=36.5u
XCM2B v2  c2n  cap_cmim w=36.5u l=36.5u
XCM2C v2  c2n  cap_cmim w=36.5u l=36.5u
XCM2D v2  c2n  cap_cmim w=36.5u l=36.5u
.ends jindamp_dfc
