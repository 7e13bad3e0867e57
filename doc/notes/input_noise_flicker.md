# Input noise 29.1 nV/rtHz at slow_hot: the pair's flicker noise

**Seen.** The noise bench (schematic, .noise estimate) read 29.1 nV/rtHz at 100 kHz
at slow_hot against the stretch row's 25 (22.6 at typical), with the pair M1/M2 at
80u/0.5u each.

**Cause.** The noise bench's per-device contributions at slow_hot (`print all` of
the noise1 plot, 100 kHz): the pair gave 77 % of the output noise power, and of each
pair device's 18.0 nV/rtHz, 13.9 was flicker noise, 9.7 channel thermal noise and
6.1 the gate term; the mirror load (M3, M4) gave 17 %. At 100 kHz the pair's flicker
noise, which goes as 1/(W L), was still the largest term.

**Fix (one attempt, recorded).** The pair was made four times larger in area at the
same W/L: 160u/1u each (the tail current, gm1, the rest of the circuit and the 0.65 mA
budget unchanged). Sizes tried on the slow_hot noise bench first (W/L, nV/rtHz):
80u/0.5u 29.1; 160u/0.5u 24.5; 160u/1u 23.5; 240u/1u 22.0; 320u/1u 21.2; 160u/2u 24.4.
160u/1u was taken: 23.5 nV/rtHz at slow_hot, 17.7 at typical, and the pair's
sigma(Vth) falls from 0.35 to 0.17 mV. The loop, noise, startup, whole, drift and
dr2_range benches at the four corners (schematic, `signoff sim`, no mismatch) kept
every met row (unity-gain bandwidth 2.42 MHz at slow_hot, phase margin 70.5 deg at
fast_cold); M2's saturation margin at a 0.2 V input, slow_hot, fell from 0.043 to
0.034 V (dr2_range).
