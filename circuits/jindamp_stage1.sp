* jindamp_stage1: PMOS input pair, self-cascode mirror load and calibration switches.
.subckt jindamp_stage1 vdd vss inp inn cal calb pb v1 d1
* tail: 4x the bias diode (4u/1u, 5 uA): 20 uA by the ratios, 22.6 uA as simulated;
* long so it stays saturated at Vsd ~ 0.15 V with the input at 0.4 V at slow_cold
XM0  tail pb   vdd  vdd  sg13_lv_pmos w=16u l=1u ng=4
* input pair, 160u/1u a side: W/L 160 keeps ~11 uA in weak inversion, 160 um2
* gives sigma(Vth) = 2.2/sqrt(160) = 0.17 mV and low 1/f noise; bulk on the common
* source (own n-well). Eight 20u/1u units a side in two rows, ABBABAAB over BAABABBA
* (A = M1); one-finger dummies end each row (pair: all on tail; mirror: all on vss),
* not listed, as LVS drops them.
XM1A d1 g1 tail tail sg13_lv_pmos w=20u l=1u ng=4
XM1B d1 g1 tail tail sg13_lv_pmos w=20u l=1u ng=4
XM1C d1 g1 tail tail sg13_lv_pmos w=20u l=1u ng=4
XM1D d1 g1 tail tail sg13_lv_pmos w=20u l=1u ng=4
XM1E d1 g1 tail tail sg13_lv_pmos w=20u l=1u ng=4
XM1F d1 g1 tail tail sg13_lv_pmos w=20u l=1u ng=4
XM1G d1 g1 tail tail sg13_lv_pmos w=20u l=1u ng=4
XM1H d1 g1 tail tail sg13_lv_pmos w=20u l=1u ng=4
XM2A v1 g2 tail tail sg13_lv_pmos w=20u l=1u ng=4
XM2B v1 g2 tail tail sg13_lv_pmos w=20u l=1u ng=4
XM2C v1 g2 tail tail sg13_lv_pmos w=20u l=1u ng=4
XM2D v1 g2 tail tail sg13_lv_pmos w=20u l=1u ng=4
XM2E v1 g2 tail tail sg13_lv_pmos w=20u l=1u ng=4
XM2F v1 g2 tail tail sg13_lv_pmos w=20u l=1u ng=4
XM2G v1 g2 tail tail sg13_lv_pmos w=20u l=1u ng=4
XM2H v1 g2 tail tail sg13_lv_pmos w=20u l=1u ng=4
* mirror load, each side a self-cascode (one gate, on d1), drawn in one row in
* common centroid M3C M3 M4 M4C M4C M4 M3 M3C, each half 5.5u fingers:
* lower 11u/2u a side sets the current and matching (22 um2: sigma(Vth) =
* 0.83 mV, input-referred x gm3/gm1 ~ 0.3); upper 44u/1u a side (W/L 8x the
* lower's) holds the lower one's drain, so M4's output resistance rises ~5x
* over a single device at v1 ~ 0.3 V, where this kit's NMOS has VA ~ 1.5 V.
* M3's halves keep their own middle nodes (m3a, m3b); M4's share m4.
XM3A  m3a d1 vss  vss sg13_lv_nmos w=5.5u l=2u ng=1
XM3CA d1  d1 m3a  vss sg13_lv_nmos w=22u l=1u ng=4
XM3B  m3b d1 vss  vss sg13_lv_nmos w=5.5u l=2u ng=1
XM3CB d1  d1 m3b  vss sg13_lv_nmos w=22u l=1u ng=4
XM4A  m4  d1 vss  vss sg13_lv_nmos w=5.5u l=2u ng=1
XM4CA v1  d1 m4   vss sg13_lv_nmos w=22u l=1u ng=4
XM4B  m4  d1 vss  vss sg13_lv_nmos w=5.5u l=2u ng=1
XM4CB v1  d1 m4   vss sg13_lv_nmos w=22u l=1u ng=4
* input switches, NMOS only: the inputs stay within 0.2 to 0.4 V, so a gate at
* vdd gives >= 0.68 V of drive at 1.08 V; 4u/0.13u keeps Ron ~ 0.3 kOhm
* (its thermal noise, 2.2 nV/rtHz, is small against the pair's)
* Sp: always closed; it matches Sn's resistance and charge on M2's gate
XSP  g2   vdd  inp  vss  sg13_lv_nmos w=4u l=0.13u
* Sn: closed in normal operation, open in calibration
XSN  g1   calb inn  vss  sg13_lv_nmos w=4u l=0.13u
* Ss: in calibration ties M1's gate to inp, so the pair sees zero input
XSS  g1   cal  inp  vss  sg13_lv_nmos w=4u l=0.13u
.ends jindamp_stage1
