# DFC ratio k = CL/C2 left the follower with a small gain margin

**Seen.** The stage-3 block bench (scratch: stage 3 with its bias, v2 driven
at 6.4 MHz, v1 held) gave C2 = 0.144 pF, so the plan's rule k = CL/C2 asked
for k ~ 570 (gm4 ~ 14 uS). With it the loop's phase margin was large (84 deg)
but its gain margin only 5.6 dB (scratch follower with a 1 GH / 1 F loop
break, typical); k = 45 to 100 gave 16 dB. The review's k sweep with the
Tian probe (bench dr5_ksweep, typical) shows the phase margin and the unity
gain frequency rising monotonically with k, so neither peaks at CL/C2.

**Cause.** k = CL/C2 is the Butterworth sizing for gm2 = gm4/2 (A. L. Fortunato,
"Frequency compensation of two- and three-stage CMOS amplifiers", in
Portuguese, section 4.6.1, with the feedforward set to zero). This second stage has
gm2 ~ 0.2 mS, fourteen times that, chosen for stage-2 gain and slew. The
inner pair of the loop gain then sits at sqrt(gm2 gmL/(C2 CL)) ~ 28 MHz with
damping zeta = gm4 CL / (2 sqrt(C2 CL gm2 gmL)): 0.2 at k = 570.

**Fix.** gm4 for zeta ~ 0.7 with the real gm2: gm4 ~ 70 uS, k ~ 115; the
replicas are drawn at k = 100 (M9 1.14u/0.13u, ~5 uA). Phase margin 75 deg
and gain margin 15 dB at typical (loop bench, schematic).
