# Heavy-load mode: the loop inside Cm1 short of gain margin at light loads

**Seen.** Judged by both of the mode's rules, the heavy-load mode served
100 pF to 1 nF, not 47 pF: at 47 pF the loop broken at M5's gate had only
9.0 dB of gain margin above its unity-gain frequency at slow_cold (9.5 dB at
fast_cold), against 10 dB (datasheet's loop_cl bench with hl = 1).

**Cause.** With a light load the loop around stages 2 and 3 through Cm1 crosses
unity near 28 MHz and -180 deg near 58 MHz, where the stage-2 mirror's pole
(gm6 over the gates of M6 and M7, 1u long, near 130 MHz with stage 2 at its
reduced current) added about 25 deg of lag. Lowering stage 2's current in the
mode raises that margin but brings the inner pole pair down onto the
unity-gain frequency at 1 nF.

**Fix.** M6 and M7 at L = 0.5u with the same W/L (a quarter of the gate area):
the gain margin at 47 pF rose by about 3.4 dB at every corner, the phase margin
at 1 nF did not move, and in the normal mode the margin of the loop broken at
M5's gate rose from 41.9 to 50.2 deg at fast_cold. The stage's DC gain fell by
about 1.7 dB (88.8 dB in all at slow_hot). The mirror's larger threshold
mismatch (2.2 mV) is divided by the first stage's gain and trimmed with the
rest.
