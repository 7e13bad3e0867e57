* settle: settling of the follower's 0.2 V step (0.2 -> 0.4 V and back) to 1 %, 0.1 % and 0.01 % (hl = 1: heavy-load mode, 1 nF); post: benches/datasheet/settle_post.py

.include ../../circuits/jindamp_core.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd   vdd 0 {vdd}
Vcm   cm  0 0.3
* 10 ns edges through 100 Ohm and 1 pF (source and pin): up at 1 us, down at
* 11 us; each level is held 10 us, the last 1 us of it reads the final value
Vinp  inx 0 pwl(0 0.2 1u 0.2 1.01u 0.4 11u 0.4 11.01u 0.2)
Rinp  inx inp 100
Cinp  inp 0 1p
Ibias vdd ibias 5u
Rbias vdd ibias 10meg
Ven   en  0 {vdd}
Vt5   t5  0 {vdd}
.param hl=0 cl=100p
Vhl   hl  0 {hl*vdd}
XDUT  vdd 0 inp out out ibias en hl 0 t5 0 0 0 0 0 comp jindamp_core
RL    out cm 10k
CL    out cm {cl}

.control
set num_threads=1
* tolerances well below the 20 uV band of 0.01 %: 0.4 V x 1e-6 + 0.1 uV
option reltol=1e-6 vntol=1e-7 abstol=1e-13
save v(out) v(inp)
tran 1n 21u 0 2n
write settle.raw v(out) v(inp)
.endc
.end
