* jindamp_out: common-source output stage ML/MP with the Miller capacitor Cm1 and its calibration switches
.subckt jindamp_out vdd vss v2 v1 pb out cal calb
* design point (typical): 0.5 mA, gmL ~ 8.5 mS (gm/Id ~ 17), so the unity-gain
* bandwidth gmL/(4 CL) ~ 3.4 MHz with CL = 100 pF; v2 -> out inverts, so Cm1
* from out to v1 is negative feedback. The block bench (benches/out.sp,
* extracted) finds 0.45 mA and gmL 7.5 mS at typical, 6.6 mS at slow_hot
* ML: 114u/0.13u (57 fingers of 2u) puts 0.5 mA at Vgs ~ 0.45 V; Vds,sat ~
* 0.15 V at typical, so at the follower step's lowest output, 0.2 V, ML keeps
* 32 to 80 mV over the corners (review bench dr2_range)
XML  out  v2   vss  vss  sg13_lv_nmos w=114u l=0.13u ng=57
* MP: 84 copies of the bias diode's 1u/0.25u finger, sized for 0.5 mA with a
* ~19% gain by channel-length modulation at out = 0.3 V that the extracted
* block shows as ~7% (0.45 mA); L 0.25u for output resistance, Vsd,sat ~ 0.2 V
XMP  out  pb   vdd  vdd  sg13_lv_pmos w=84u l=0.25u ng=84
* one-finger dummies end both rows (ML's all on vss, MP's all on vdd), not
* listed, as LVS drops them
* S1: series switch beside out, where the level is lowest (0.2 to 0.4 V) and
* an NMOS gate at vdd has the most drive; Ron ~ 0.1 kOhm puts the zero
* Ron Cm1 near 100 MHz; open in calibration
XS1  c1n  calb out  vss  sg13_lv_nmos w=20u l=0.13u ng=10
* S1s: in calibration ties Cm1's freed plate to v1, so Cm1 carries no current;
* its Ron does not matter
XS1S c1n  cal  v1   vss  sg13_lv_nmos w=1u l=0.13u
* Cm1: 11.7 pF sets the unity-gain bandwidth gm1/(2 pi Cm1) ~ 3.6 MHz with
* gm1 ~ 0.28 mS (slow_hot keeps ~2.4 MHz); four 44.2u x 44.2u MIM units at
* 1.5 fF/um2; top plate on v1
XCM1 v1   c1n  cap_cmim w=44.2u l=44.2u m=4
.ends jindamp_out
