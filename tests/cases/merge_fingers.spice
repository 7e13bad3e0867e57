* two fingers of one device, the second drawn with drain and source the other way round
.subckt pair out in vss
X0 out in vss vss sg13_lv_nmos ad=2p pd=1u as=1p ps=3u w=2u l=0.13u pre_layout=0
X1 vss in out vss sg13_lv_nmos ad=20p pd=30u as=10p ps=10u w=2u l=0.13u pre_layout=0
X2 out in vss vss sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=2u l=0.5u pre_layout=0
X3 out vss vss vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u pre_layout=0
C0 out in 1.5f
.ends
