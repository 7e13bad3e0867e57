* a core as merge.py writes it: M5 and M5C inside the stage-2 instance XS2
.subckt jindamp_core vdd vss inp out
X0 XS2_m5 v1 vss vss sg13_lv_nmos w=5.5e-06 l=2u ng=1
X1 XS2_n6 v1 XS2_m5 vss sg13_lv_nmos w=2.2e-05 l=1u ng=4
X2 v1 XS1_g2 XS1_tail XS1_tail sg13_lv_pmos w=0.00016 l=1u ng=32
X3 out v2 vss vss sg13_lv_nmos w=0.000114 l=0.13u ng=57
C0 v1 vss 20f
.ends
