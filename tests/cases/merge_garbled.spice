.subckt pair out in vss
X0 out in vss vss sg13_lv_nmos ad=2p pd=1u as=1p ps=3u w=2x l=0.13u
.ends
