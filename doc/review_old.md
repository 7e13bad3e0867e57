# jindamp: review table

One row for each finding of the plan's design review (DR-1 to DR-11) and of its second
review (R2-1, R2-2), with its test or run and its status. Every figure here is from the
schematic (hand-written SPICE with estimated wire loads; nothing is drawn yet), run with
`signoff sim signoff/jindamp.toml BENCH --corner ...` on the review's benches
(benches/review/) or read from the whole sign-off run (`signoff run
signoff/jindamp.toml`, build/signoff/jindamp/spec/values.csv and each run's post.log), on
the sources of the commit that adds this table.

| finding | test or run | result | status |
|---|---|---|---|
| DR-1 lifted capacitors must carry no current | dr1_comparator: core in calibration mode, no logic; code 000000 (or 111111) for 2 us, then a residual of -+1/2 LSB of the other sign (a bench current into v1, balance and LSB read from two .dc sweeps) | comp crosses within 0.47/0.58 us (typical), 0.52/0.58 (slow_cold), 0.53/0.58 (slow_hot), 0.40/0.53 (fast_cold), limit 1.5 us | done at every corner |
| DR-1, second part | whole, 20 seeds a corner: final code against offset_raw_mv / LSB (LSB read as the slope of a fit of code on raw offset) | within 0.81, 1.47, 0.56, 0.85 codes (typical, slow_cold, slow_hot, fast_cold). At slow_cold the LSB is 0.083 mV and the search's comparator mode differs from the follower's raw reading by up to ~0.12 mV: a listed miss of the one-code rule there, with no sign of memory (offset_calibrated holds in every seed) | listed miss at slow_cold |
| DR-2 follower step out of range at slow_cold | dr2_range: .dc sweep of the follower 0 to 0.6 V | error within 1 mV of its 0.3 V value from 26 mV (typical), 7 mV (slow_cold), 75 mV (slow_hot), 32 mV (fast_cold) up to 0.6 V: both step levels on the flat part. Margins at the step levels (V): tail at 0.4 V 0.086 (slow_cold); M2 at 0.2 V 0.043 (slow_hot); ML at 0.2 V 0.032 (slow_hot, under the plan's 50 mV, though the error there is 0.013 mV); M9 >= 0.24 | done at typical, slow_cold, slow_hot, fast_cold; whole at slow_cold passes (20 seeds) |
| DR-3 one-sided residual | half-LSB unit in the DAC (into d1 during the search only): trimdac bench: net current (2c - 64) Iu with cal high, (2c - 63) Iu after | whole at slow_hot over 20 seeds: offset_mv mean -1 uV, sigma 56 uV, from -0.090 to 0.107 mV: centred, both signs | whole run done; the logic bench's LSB/16 sweep is not built yet (later) |
| DR-4 sign of the trim loop | dr4_polarity: core in cal mode, no mismatch, inp 0.3 V | t = 111111: comp = vdd, out 3 to 5 mV; t = 000000: comp = 0, out within 0.02 V of vdd; at all four corners. whole: seeds of negative raw offset (below -0.3 mV) end below 100000 and of positive raw offset above, at every corner | done |
| DR-5 DFC ratio | dr5_ksweep: M9/M10 multiplier 100/k for k = 25, 45, 100, 200, 570, gm2 held | phase margin and unity-gain frequency rise with k at every corner (typical: 54.5, 65.6, 75.4, 80.0, 83.2 deg; 3.14 to 3.79 MHz); the gain margin peaks at k = 45 to 100 (typical 15.9 and 15.0 dB) and falls to 7.0 dB at k = CL/C2 = 570 (3.1 dB at fast_cold). k = CL/C2 is the Butterworth rule for gm2 = gm4/2; here gm2 ~ 0.2 mS (14x), so k = 100 was chosen (docs/notes/dfc_ratio_with_large_gm2.md) | done at every corner; the plan's "peak near CL/C2" does not hold for this gm2 |
| DR-6 bandwidth at both ends | loop at every corner (cmim +-10% comes with the wcs and bcs corners) | unity-gain bandwidth 2.38 MHz at slow_hot, 5.44 MHz and 72.5 deg at fast_cold, 3.64 MHz at typical | schematic done; extracted core not built yet |
| DR-7 margin extractor | meas/loop.py margins(): every crossing, smallest margin, fails where the gain is >= 0 dB at a -180 deg crossing, on no crossing, or where the sweep ends above 0 dB; ugb at the last crossing; tests/test_loop.py (two-pole cases of known margin, swapped sign, the under-damped case zeta = 0.1) | tests pass | extractor done; the planted circuit fault "Cm2 = C2/2" comes with the faults (later) |
| DR-8 done before recovery | the logic raises done two periods after reconnection; whole reads offset_mv at done | 80 runs: offset at done within -0.090 to 0.107 mV | partly: the bench with the last bit railing out each way and |out - inp| 1 us after done is not built yet |
| DR-9 drawn blocks never judged | signoff/jindamp_core.toml of kind analog | - | not built yet (the drawn core is later work) |
| DR-10 CI's time | one whole run per corner, timed alone; the whole sign-off run | see the README (simulation time) | done |
| DR-11 drift against trim range | drift bench over 20 seeds at typical: box drift against the correction the code applies | 0.59 to 4.94 uV/C (stretch 5), rising 3.22 uV/C per mV corrected (plan: 3.3); sigma of the raw offset 0.73 mV, so seeds beyond ~1.35 mV of correction would miss the stretch row | done |
| R2-1 mismatch in the DFC branch can push M9 out of saturation; no stability row ran with mismatch | loop bench prints the DFC node's margins; own rows phase_margin_mismatch, dfc_m9_saturation, dfc_m10_saturation over 10 seeds at each corner. Upper bound on Rx: the 3-sigma M9/M10 current difference (~2.6 uA) times the resistance at X (Rx 30 kOhm + xb's 33 kOhm) is 0.17 V, which leaves both saturated | worst phase margin 70.1 deg (fast_cold, sample 1); worst M9 margin 0.16 V, M10 0.32 V (slow_hot) | done (rows in signoff/jindamp.toml) |
| R2-2 loop bench passes an unstable inner loop | second Tian probe at M5's gate (jindamp_core_split brings that wire out); loop_post refuses pm_deg unless that probe's loop passes the same rules (meas/loop.py nested_margins); tests/test_loop.py: the case GB/(s(1 + a s + b s^2)) with a < 0 reads 98 deg at the outer probe alone and must fail | tests pass. In the first full run the second probe caught a real case: slow_cold, seed 10, the Cm1 loop unstable at 35 MHz (the DFC switch S2 nearly off), with 80 deg at the outer probe; fixed (docs/notes/dfc_switch_ron_slow_cold.md) | done |

The second review's cases, in brief, are in doc/design_review.rst.

Operating points: in 3 of the 124 loop and whole runs of the sign-off run (loop typical,
loop slow_hot seed 6, whole slow_cold seed 14), ngspice reached one or more operating
points only through its transient fallback, after gmin and source stepping failed; their
figures lie among the others'. A .nodeset of the follower's levels was tried on the loop
bench and made the stepping fail more often.
