jindamp: review table
=====================

One row for each finding of the plan's design review (DR-1 to DR-11), of its second
reading (R2-1, R2-2), of the review of the first landing (R3-1 to R3-3), the model's
agreement with the transistors (M-1), and of what was found while building (B-1 to B-3). Severity: *high* where the finding, left alone, fails a
locked row or the chip's function; *medium* where it costs a margin or one corner;
*low* where it costs the project's checks or its documents, not the circuit.

Where the figures come from, unless a row says otherwise: the CI run (`.ci/run` on a clean clone) of commit 28dd612, 2026-12-25, on the drawn
first stage and trim DAC extracted (Magic, capacitance only) and the other blocks as
schematic with estimated wire loads, read from its spec/values.csv and each run's
post.log; the review benches (benches/review/) with `signoff sim signoff/jindamp.toml
BENCH --corner ...` on the same sources (runs of 2026-12-25, no mismatch).

.. list-table::
   :header-rows: 1
   :widths: 8 22 7 22 22 19

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - status
   * - DR-1
     - Lifted compensation capacitors still loaded v1 and v2, so a decision after a
       full-scale one of the other sign remembered it: offset_calibrated fails while
       calibration_time passes.
     - high
     - In calibration S1 and S2 open and a second switch ties each freed plate to the
       plate that stays: Cm1 and Cm2 carry no current.
     - dr1_comparator (core in calibration mode, no logic): 2 us of a full-scale code,
       then a residual of -+1/2 LSB of the other sign; comp must cross within 1.5 us.
       Second part: each seed's final code within one code of offset_raw_mv / LSB
       (whole, 20 seeds a corner; LSB as the slope of a fit of code on raw offset).
     - dr1_comparator (extracted): comp crosses within 0.65 / 0.79 us (typical), 0.74 / 0.83 (slow_cold), 0.72 / 0.79 (slow_hot), 0.54 / 0.71 (fast_cold) against 1.5 us: done. Second part: final codes within 0.61, 1.22, 0.55 and 0.73 codes of the fit (typical, slow_cold, slow_hot, fast_cold); a listed miss of the one-code rule at slow_cold (LSB 0.084 mV there), with offset_calibrated held in every seed (signoff/pending)
   * - DR-2
     - The follower step left the input and output ranges at slow_cold (follower_error).
     - high
     - Calibrate at 0.3 V, then step 0.2 to 0.4 V; headroom budgeted at both ends.
     - dr2_range: .dc sweep of the follower 0 to 0.6 V (device probes: --schematic).
     - dr2_range (schematic; the drawn blocks as their instances): the error stays within 1 mV of its 0.3 V value from 41, 12, 86 and 43 mV (typical, slow_cold, slow_hot, fast_cold) up to 0.6 V, both step levels on the flat part; smallest margins at the step levels: tail 0.098 V at 0.4 V (slow_cold), M2 0.034 V and ML 0.032 V at 0.2 V (slow_hot); crossings in doc/crossings.md: done
   * - DR-3
     - A keep-or-clear search leaves a one-sided residual, and the LSB grows when hot
       (offset_calibrated at slow_hot).
     - high
     - A half-LSB unit into d1 during the search only centres the residual.
     - trimdac bench (net current (2c - 64) Iu with cal high, (2c - 63) Iu after);
       whole at slow_hot over 20 seeds; the logic bench's sweep of the residual in
       LSB/16 steps.
     - half unit in the DAC (trimdac bench: cal moves the net current by -Iu); whole at slow_hot, 20 seeds: offset at done from -0.074 to 0.119 mV, mean 14 uV, sigma 55 uV, both signs; the logic bench (benches/logic.sh, in the sign-off run of 2026-12-25, 10:11 UTC): offsets from -34 to +34 LSB in LSB/16 steps at three LSBs (gm1 of 200, 196.5 and 324.8 uS), 4401 cases, 0 failures, the residual within 0.5000 LSB inside the trim range: done
   * - DR-4
     - The trim loop's sign was fixed nowhere and the readout inverts: the code would
       run to a rail and the offset end at raw -+ 6 mV.
     - high
     - t_k = 1 steers into v1; the search keeps a bit while comp = 0.
     - dr4_polarity (core in calibration mode, no mismatch): code 111111 gives comp =
       vdd, 000000 gives comp = 0; own rows trim_polarity_ones and trim_polarity_zeros
       at every corner; the planted fault trim_polarity_swapped must fail them.
     - done at every corner: comp = vdd at 111111 and below 3 uV at 000000; the fault trim_polarity_swapped caught by trim_polarity_ones (faults check of the CI run)
   * - DR-5
     - A 10 uA replica of ML could not give the Butterworth gm4 (phase margin ~47 deg,
       bandwidth ~1.6 MHz at slow_hot with C2 below 2 pF).
     - high
     - Replica ratio from the inner pair's damping with the real gm2 (k = 100;
       doc/notes/dfc_ratio_with_large_gm2.md).
     - dr5_ksweep: the M9/M10 multiplier swept for k = 25 to 570, gm2 held.
     - done (extracted): phase margin and bandwidth rise with k at every corner (typical 52.5, 63.6, 73.5, 78.3, 81.6 deg for k = 25, 45, 100, 200, 570); the gain margin peaks at k = 45 to 100 (14.9 and 14.3 dB typical) and falls to 7.8 dB at k = 570 (4.0 dB at fast_cold); k = 100 kept
   * - DR-6
     - 7.5 mS and 3 MHz could not hold both ends: unity_gain_bw at slow_hot on the
       extracted core, or phase_margin at fast_cold.
     - high
     - gmL 7.5 to 9 mS, bandwidth 3.3 to 3.6 MHz typical, current budget 0.65 mA.
     - loop at every corner on the extracted first stage and DAC (cmim +-10% comes with
       the wcs and bcs corners).
     - done on the extracted first stage and DAC: unity-gain bandwidth 2.41 MHz at slow_hot (3.72 typical), phase margin 70.1 deg at fast_cold
   * - DR-7
     - A phase-margin reader of the first 0 dB crossing passes the references' failed
       chip (Cm2 below C2, a resonant peak above 0 dB at -180 deg).
     - high
     - meas/loop.py margins(): every crossing, the smallest margin; a loop with
       |T| >= 0 dB at a -180 deg crossing, no crossing, or a sweep that ends above 0 dB
       fails.
     - tests/test_loop.py (two-pole cases of known margin, a swapped sign, the
       under-damped case zeta = 0.1); the planted fault cm2_below_c2 (Cm2 = 0.07 pF)
       must fail phase_margin.
     - done: tests pass; the fault cm2_below_c2 caught by phase_margin (faults check of the CI run)
   * - DR-8
     - done rose before the follower had recovered from the reconnection: an offset
       read at done, worst at slow_hot.
     - medium
     - done rises two periods after the reconnection; offset_mv is read at done.
     - whole over 20 seeds a corner: out's level just before the reconnection
       (recon_out_v: the last decision railing out high or low) and out - inp at done
       and one microsecond later (own row offset_after_recovery).
     - done: at every corner the last decision left out high in 10 to 13 of the 20 seeds and low in the rest; at slow_hot |out - inp| at done <= 0.119 mV (out high) and 0.074 mV (low), one microsecond later <= 0.098 and 0.065 mV; offset_after_recovery from -0.053 to 0.098 mV over the 80 runs
   * - DR-9
     - Kind models has no drc, lvs or pex: CI would never have judged the drawn blocks.
     - high
     - signoff/jindamp_core.toml of kind analog with both drawn blocks, and their layout
       keys in signoff/jindamp.toml.
     - signoff run signoff/jindamp_core.toml (drc, lvs, pex, the blocks' own rows); the
       planted layout slip dac_unit_on_wrong_bit must fail lvs.
     - done: drc, lvs and pex pass on both blocks, their own rows met (SIGNOFF PASS); the fault dac_unit_on_wrong_bit caught by lvs
   * - DR-10
     - CI's time was not budgeted (84 whole runs and 20 drift runs of a co-simulated
       transient).
     - low
     - The whole bench simulates 28 us; CI aims at 30 minutes on 8 cores.
     - One whole run per corner timed alone; .ci/run timed (README).
     - .ci/run took 20 min 23 s on 8 cores on 80be087 (spec check 964 s, faults 159 s), within the 30-minute aim; on the machine used before it took 40 min (spec check 2231 s on 28dd612, 2208 s on c16da7a, before the model, logic and flow), where the extracted blocks doubled each whole run (README); done on this machine
   * - DR-11
     - The drift stretch contradicts the trim range: the correction drifts as 1/gm1,
       3.3 uV/C per mV corrected.
     - low
     - Size for sigma(offset) <= 0.5 mV, M5's current density matched to M3/M4.
     - drift over 20 seeds at typical: box drift against the correction.
     - done: 0.07 to 4.90 uV/C over 20 seeds (stretch 5), rising 3.9 uV/C per mV corrected; raw offset sigma 0.50 mV at typical (0.73 before the input pair was enlarged)
   * - R2-1
     - Mismatch of the DFC replicas times the resistance at X can push M9 out of
       saturation; no stability row ran with mismatch.
     - medium
     - An upper bound on Rx from the 3-sigma M9/M10 current difference; rows over
       mismatch.
     - Own rows phase_margin_mismatch, dfc_m9_saturation and dfc_m10_saturation, 10
       seeds at each corner.
     - done: phase margin at least 68.3 deg (fast_cold) over 10 seeds a corner; M9 margin at least 0.22 V, M10 at least 0.33 V (slow_hot)
   * - R2-2
     - A loop gain read at the output probe alone passes an unstable inner loop.
     - high
     - A second probe at M5's gate opens both loops; pm_deg only when its loop passes
       the same rules.
     - tests/test_loop.py (the case GB/(s(1 + a s + b s^2)) with a < 0 reads 98 deg at
       the outer probe alone and must fail); the loop bench at every corner and seed.
     - done: tests pass; the inner loop stable at every corner and seed (its margin 41.9 deg at fast_cold against the own stretch goal of 45: signoff/pending)
   * - R3-1
     - .ci/run stopped at its first pip call on a clean clone: the system Python is
       externally managed (PEP 668), so CI failed before any test.
     - high
     - .ci/run makes a virtual environment under build/, installs requirements.txt into
       it and puts its bin first on PATH.
     - .ci/run on a clean clone with env -i, PATH=/usr/local/bin:/usr/bin:/bin and an
       empty HOME.
     - done: the CI run above, rc 0
   * - R3-2
     - Two documents folders, and a review table without a severity column.
     - low
     - One folder, doc/: this table, doc/notes/, doc/crossings.md.
     - Read of the tree.
     - done
   * - R3-3
     - File heads held port lists, timing tables and option summaries, and the trim DAC
       repeated one comment on 63 unit lines.
     - low
     - Each circuit, bench and RTL file opens with one short line (the RTL module with
       its purpose in four sentences); the ports are in the README's tables; the DAC's
       regular netlist is typed out by circuits/jindamp_trimdac.py, which sits beside
       it, and says each reason once.
     - Read of the tree; circuits/jindamp_trimdac.py rewrites its output byte for byte.
     - done
   * - B-1
     - The loop bench's post exited with status 1 on an unstable loop, so signoff took a
       measured instability for a broken measurement: the planted Cm2 fault could not
       count as caught.
     - medium
     - A loop that fails the stability rules prints no margin and exits 0 (the row
       fails); exit 1 only where the loop could not be measured
       (doc/notes/loop_post_unstable_is_a_result.md).
     - tests/test_loop.py (unstable inner loop and swapped sign through the post;
       is_verdict on each kind of failure); the fault cm2_below_c2.
     - done
   * - M-1
     - A model with an idealised second stage or DFC branch misplaces the inner pole
       pair: the Butterworth ratio k = CL/C2 holds only where gm2 = gm4/2, and the built
       gm2 is about 14 times that (architecture, correction after the first cut).
     - medium
     - The model (model/) takes gm1, gm2, gmL, gm4, every node's conductance and
       capacitance, Cm1, Cm2 and X's conductance from two-port runs of the blocks at
       the same corner, and solves the four node equations; no Butterworth ratio.
     - Locked row model_agreement (UGB within 15% of benches/loop.sp run in the same
       command) and own row model_inner_damping, at every corner; tests/test_model.py
       (a two-stage Miller case worked by hand).
     - sign-off run of 2026-12-25 (10:11 to 11:04 UTC, the tree committed with this row): model UGB within 0.60, 0.06, 0.03 and 1.28% of the transistors' (typical, slow_cold, slow_hot, fast_cold); inner pair's damping 0.78, 0.61, 0.74, 0.77 against the own row's 0.5; model PM 75 to 79 deg against 70 to 77 deg on transistors, model gain margin 3 to 5 dB above: done
   * - B-2
     - The architecture's damping estimate zeta = gm4 CL / (2 sqrt(C2 CL gm2 gmL)) has
       no Cm2 in it: under the planted Cm2 = 0.07 pF it still reads 0.77 at typical,
       while the model's equations put the inner pair at a damping of 0.26 (model
       runs at typical while building).
     - medium
     - The own row model_inner_damping reads the least damped complex pole pair of the
       model's loop gain; the estimate is printed beside it (zeta_estimate).
     - The fault cm2_below_c2_model (the same patch as cm2_below_c2) must fail
       model_inner_damping.
     - same sign-off run: cm2_below_c2_model caught, the pair's damping 0.25 to 0.30 over the corners: done
   * - B-3
     - comp reaches the trim flip-flops without a synchroniser (seen while timing the
       logic in the stock flow): near balance the comparator can sit between levels at
       a deciding edge.
     - low
     - None: comp changes only in answer to a code change and crosses within 0.83 us
       (dr1_comparator) of the 2 us before the deciding edge; only a residual within the
       comparator's resolution leaves it between levels, and then either decision ends
       within one step of the floor rule. A flip-flop that goes metastable resolves in
       nanoseconds, two periods before its bit is used again.
     - The logic bench's deciding-edge cases: comp wrong at the deciding edge changes
       that bit's decision alone, and the later bits then end on the neighbouring code.
     - analysed, no change

The second reading's two cases, in brief
----------------------------------------

R2-1. The DFC replicas M9 and M10 are small, so their threshold mismatch gives a
current difference that the resistance at X turns into a shift of X's DC level. In the
plan nothing bounded Rx from above (only 1/(2 pi Rx Cm2) <= GB/10 from below), so a
large Rx could push X to a rail, drop M9 or M10 out of saturation, lose the damping
gm4 and leave a ringing follower. Rule kept: the 3-sigma M9/M10 current difference
times the resistance at X leaves both saturated; the loop bench prints X's margins to
both edges, held over mismatch seeds at every corner.

R2-2. A loop gain read at the output probe alone is taken with the inner loop (Cm1
around stages 2 and 3) closed. If that inner loop is unstable, the probed loop gain
has right-half-plane poles, and its Bode margins can look fine (the case
GB/(s (1 + a s + b s^2)) with a < 0 reads about 98 deg) while the follower oscillates.
Rule kept: a second probe breaks the wire into the second stage's input, which opens
both loops; pm_deg is reported only if that probe's loop passes the same rules.
