# Heavy-load mode: the follower left its input range at 0.2 V, slow_hot

**Seen.** In the heavy-load mode the whole bench's follower stood 3.5 mV off at
0.2 V at slow_hot (seed 1), against 0.05 mV in the normal mode; at 0.4 V it was
within 0.15 mV. The review's range bench (dr2_range with hl = 1 and 1 nF,
slow_hot) gave M2 a saturation margin of -54 mV at 0.2 V and an error flat to
1 mV only from 0.236 V up (0.086 V in the normal mode).

**Cause.** With only the tail and the DAC scaled, stage 2's sink kept its full
current, so M5's Vgs held v1 about 0.1 V above d1, the level of the mirror at
1/8 of its density. The pair, now in deep weak inversion, stood on a lower
common source, and at 0.2 V M2 had too little Vsd left. The same gap between
v1 and d1 made the mode's systematic offset (+0.5 to +2.2 mV, design review
H-1).

**Fix.** Stage 2's sink runs at about 0.6 of its current in the mode: its gate
line nb comes from a diode of a quarter of the reference's width fed by a copy
of pb1's diode, switched on in the mode only, so M5's density comes nearer the
mirror's. The full 1/8 was tried first: it put v1 at d1's level (M2's margin
90 mV, the error flat from 0.011 V), but it took the inner pole pair down to
0.45 MHz, next to the unity-gain frequency: phase margin 28 to 41 deg, and the
calibrated offset at DONE 6 to 12 mV off, as the loop still rang. At about 0.6
the phase margin is 63.6 deg or more (fast_cold) and the error stays within
1 mV of its value at 0.3 V from 0.197 V up at slow_hot (dr2_range with hl = 1),
though M2 is 15 mV short of saturation at 0.2 V there. The normal mode's lines
are unchanged (startup bench, the four corners).

**Later.** M2's 15 mV shortfall at 0.2 V stayed a listed miss until the
mode's sink was taken further down: nb's mode diode at 1.4u/2u (from 1u/2u)
runs stage 2 at about 0.45 of its current, and M2 keeps 12.4 mV at slow_hot
(dr2_range with hl = 1, own row hl_m2_saturation). Each 0.1u of that diode
moves M2's margin by about 6 mV and the mode's worst phase margin at 1 nF
(fast_cold, 10 seeds) by about 1.4 deg, which ends at 51.6 deg here against
58.6 before. Tried: 1.0u (-14.5 mV), 1.3u (+6.6 mV), 1.4u (+12.4 mV), 1.6u
(+22.5 mV, but 55.3 deg at 1 nF without mismatch, about 50 with it).
