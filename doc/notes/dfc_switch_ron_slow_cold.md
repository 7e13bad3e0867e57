# DFC switch S2 nearly off at slow_cold: an unstable inner loop

**Seen.** In the first full sign-off run, the loop bench at slow_cold,
mismatch sample 10, failed: the second Tian probe (at M5's gate, which opens
the Cm1 loop too) found |T| = +1.08 dB where its phase crosses -180 deg at
35 MHz, and the output probe's |T| came back to 0 dB near 40 MHz. The
output probe's margin alone (80 deg) would have passed.

**Cause.** S2, the NMOS series switch between X and Cm2, had its source at X,
and X sat at the Vgs of an NMOS diode (xb): 0.54 to 0.60 V at ss, 1.08 V,
-40 C. With 0.5 V of gate drive at that corner's threshold the switch was
17 kOhm at nominal and 250 kOhm in sample 10 (gds 4 uS): Ron Cm2 put a zero
near 1 MHz and took the damping gm4 off v2 above it. The plan had asked for
Ron <= 2 kOhm over the node's range at slow_cold.

**Fix.** X moved to out's level, as the plan intends: xb is now 10 uA into
33 kOhm of rppd (0.33 V, with no threshold in it), Rx 30 kOhm (with xb's
33 kOhm, the same 0.32 MHz corner with Cm2), and S2 a transmission gate at
L = 0.3 um (lower NMOS threshold than at 0.13 um). The loop rows over 10
mismatch seeds at each corner (phase_margin_mismatch, dfc_m9_saturation,
dfc_m10_saturation) now hold: worst phase margin 70.9 deg (fast_cold), worst
M9 margin 0.19 V (slow_hot).
