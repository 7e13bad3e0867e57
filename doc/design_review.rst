jindamp: review table
=====================

One row for each finding of the plan's design review (DR-1 to DR-11), of its second
reading (R2-1, R2-2), of the review of the heavy-load mode (H-1 to H-4), of the reviews
of the landings (R3-1 to R3-3, R4-1 to R4-5, R5-1 to R5-7, R6-1 to R6-8, R7-1 to R7-4, R8-1), the model's agreement with the
transistors (M-1), and of what was found while building (B-1 to B-6). Severity: *high* where the finding, left alone, fails a
locked row or the chip's function; *medium* where it costs a margin or one corner;
*low* where it costs the project's checks or its documents, not the circuit.

Where the figures come from, unless a row says otherwise: the sign-off run of 2026-12-25,
18:10 UTC (`signoff run signoff/jindamp.toml` on the tree that adds the heavy-load mode),
for the rows over mismatch seeds, since the mode's devices in the bias block moved every
later mismatch draw; otherwise the CI run (`.ci/run` on a clean clone) of commit 28dd612, 2026-12-25, on the drawn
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
     - dr1_comparator (extracted): comp crosses within 0.65 / 0.79 us (typical), 0.74 / 0.83 (slow_cold), 0.72 / 0.79 (slow_hot), 0.54 / 0.71 (fast_cold) against 1.5 us: done. Second part, in the sign-off run of 2026-12-26 (00:52 UTC): final codes within 0.68, 0.81, 0.54 and 0.97 codes of the fit (typical, slow_cold, slow_hot, fast_cold; LSB 0.141, 0.088, 0.175 and 0.128 mV), so the one-code rule holds at every corner; in the run of 2026-12-25 (18:10 UTC), on mismatch draws that the circuit's changes since have moved, it read 1.20 and 1.10 codes at slow_cold and fast_cold, with offset_calibrated held in every seed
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
     - half unit in the DAC (trimdac bench: cal moves the net current by -Iu); whole at slow_hot, 20 seeds: offset at done from -0.114 to 0.118 mV, both signs; the logic bench (benches/logic.sh, in the sign-off run of 2026-12-25, 10:11 UTC): offsets from -34 to +34 LSB in LSB/16 steps at three LSBs (gm1 of 200, 196.5 and 324.8 uS), 4401 cases, 0 failures, the residual within 0.5000 LSB inside the trim range: done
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
     - done: at every corner the last decision left out high in 10 to 13 of the 20 seeds and low in the rest; at slow_hot |out - inp| at done <= 0.119 mV (out high) and 0.074 mV (low), one microsecond later <= 0.098 and 0.065 mV; offset_after_recovery from -0.083 to 0.102 mV over the 80 runs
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
     - .ci/run took 20 min 23 s on 8 cores on 80be087 (spec check 964 s, faults 159 s), within the 30-minute aim; on the machine used before it took 40 min (spec check 2231 s on 28dd612, 2208 s on c16da7a, before the model, logic and flow), where the extracted blocks doubled each whole run (README); done on this machine; the heavy-load mode's runs take it past the aim (H-4)
   * - DR-11
     - The drift stretch contradicts the trim range: the correction drifts as 1/gm1,
       3.3 uV/C per mV corrected.
     - low
     - Size for sigma(offset) <= 0.5 mV, M5's current density matched to M3/M4.
     - drift over 20 seeds at typical: box drift against the correction.
     - 0.17 to 6.56 uV/C over 20 seeds in the sign-off run of 2026-12-26 (00:52 UTC), three seeds (5.04, 5.36, 6.56) above the stretch goal of 5 (signoff/pending); 0.07 to 4.90 uV/C over the draws before the heavy-load mode; raw offset sigma 0.76 mV at typical in the model's 20 seeds
   * - R2-1
     - Mismatch of the DFC replicas times the resistance at X can push M9 out of
       saturation; no stability row ran with mismatch.
     - medium
     - An upper bound on Rx from the 3-sigma M9/M10 current difference; rows over
       mismatch.
     - Own rows phase_margin_mismatch, dfc_m9_saturation and dfc_m10_saturation, 10
       seeds at each corner.
     - done: phase margin at least 69.3 deg (fast_cold) over 10 seeds a corner; M9 margin at least 0.225 V, M10 at least 0.345 V (slow_hot)
   * - R2-2
     - A loop gain read at the output probe alone passes an unstable inner loop.
     - high
     - A second probe at M5's gate opens both loops; pm_deg only when its loop passes
       the same rules.
     - tests/test_loop.py (the case GB/(s(1 + a s + b s^2)) with a < 0 reads 98 deg at
       the outer probe alone and must fail); the loop bench at every corner and seed.
     - done: tests pass; the inner loop stable at every corner and seed; its margin 50.2 deg at fast_cold (sign-off run of 2026-12-26, 00:52 UTC) against the own stretch goal of 45, since the stage-2 mirror runs at L 0.5u (R5-3; 41.9 deg before)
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

   * - H-1
     - A code found at full current is wrong in the heavy-load mode: the mirror M3/M4
       moves to weaker inversion than the pair and stage 2's sink is not scaled, so v1
       and d1 part by 70 to 150 mV (a systematic offset of 0.1 to 0.7 mV).
     - high
     - The search runs at the mode's own currents: the logic reads heavy_load into a
       flop (hl) with CAL_EN at the synchronised EN's first edge (R5-1), the bias scales
       the tail (1/8) and the DAC line (1/3) from that copy before the first decision,
       and each bit gets K = 8 periods. The DAC line takes
       1/3, not 1/8: at 1/8 the trim range fell short of the mode's raw offset
       (doc/notes/heavy_load_trim_range.md). Unlike the plan, stage 2's sink runs at
       about 0.45 of its current too (0.6 before R5-4), so that v1 comes nearer d1's
       level: with it at full current the follower left its range at 0.2 V at
       slow_hot; at 1/8 the inner pole pair fell to the unity-gain frequency
       (doc/notes/heavy_load_input_range.md).
     - dr1_comparator with hl = 1 at every corner (sets K: own rows
       hl_comparator_rise and hl_comparator_fall, 6 us); whole with hl = 1 and 1 nF
       (own rows hl_offset_calibrated, hl_offset_after_recovery, 3 seeds a corner;
       `make sweeps`, 10 seeds); the model's record in the mode (model_hl);
       dr2_range with hl = 1; bias_hl (own rows hl_tail_ratio, hl_sink_ratio,
       hl_dac_step_ratio).
     - sign-off run of 2026-12-26 (00:52 UTC): dr1_comparator with hl = 1 and 1 nF decides within 5.73 us (slow_cold; K = 8); offset after a calibration in the mode -0.112 to 0.078 mV over the 12 runs (3 seeds a corner), raw offset -1.31 to 1.52 mV; M2 saturated at 0.2 V in the mode (12.4 mV at slow_hot, R5-4): done
   * - H-2
     - At 1/8 the DAC line settles in microseconds (80 nA into ~3.5 pF), and the
       start-up kick's detector would trip at four times the mode's unit current.
     - high
     - The detector's sink takes the same mode leg as the DAC line (each of its devices
       three times in series). The bias switches to the mode's legs when the logic reads
       heavy_load, two periods after EN at the earliest (R5-1), and the logic waits
       W = 1 period before the first bit, so the first decision comes nine periods after
       the switch.
     - startup with hl rising 2 us after EN at every corner (own rows hl_bias_startup:
       every branch within 2 % by 11 us after EN; hl_bias_switch: by 9 us after the
       switch); bias_hl (own rows hl_tail_ratio and hl_dac_step_ratio);
       the planted fault pbd_full_in_heavy_load must fail hl_dac_step_ratio.
     - same run: every branch within 2 % 3.36 us after the switch (slow_hot) against 9 us, 5.36 us after EN against 11 us; tail at 1/8.4 to 1/10.0, the DAC's step at 1/3.2 to 1/3.5, stage 2's sink at 1/2.16 to 1/2.27; the fault pbd_full_in_heavy_load caught by hl_dac_step_ratio: done
   * - H-3
     - The loop broken at M5's gate is conditionally stable in the mode: its phase
       passes beyond -180 deg and comes back while the gain is 20 to 30 dB above unity,
       so a sagging stage gain could enter the unstable region.
     - high
     - A lower DFC corner was tried (Cm2 doubled: the dip rose by ~12 deg, not enough at
       fast_cold, for 5,300 um2 of MIM) and not taken. The mode's test at M5's gate is
       the conditional margin (meas.loop.conditional_margins): the gain 10 dB above
       unity wherever the phase lies beyond -180 deg, and 10 dB of gain margin at the
       last -180 deg crossing (doc/notes/conditional_margin_empty_band.md). The normal
       mode keeps its rule.
     - loop_hl (benches/loop.sp with hl = 1, 1 nF; own rows hl_phase_margin,
       hl_phase_margin_mismatch, hl_inner_conditional, hl_inner_gain_margin, 10 seeds a
       corner); recon_hl at slow_cold and fast_cold (reconnection with out at each
       rail, the 0.2 V step: within 1 mV 20 us after); tests/test_loop.py (a known
       conditionally stable function, its sign swapped, a garbled input).
     - same run: phase margin at OUT 63.6 deg or more at the corners, 58.6 deg in the worst of the 40 seeds (fast_cold); at M5's gate the least gain beyond -180 deg 17.1 dB and the gain margin 32.6 dB or more; the large-signal runs within 0.00005 mV 20 us after each event: done with the conditional margin (conditional stability kept)
   * - H-4
     - CI's time: 40 more whole runs near 60 us each would take CI to 36 to 47 min.
     - medium
     - 3 seeds a corner of the mode's whole bench in CI (12 runs of 88 us), 10 in
       `make sweeps`; the model's long record.
     - One whole run per corner in the mode timed; .ci/run timed (README).
     - One whole run a corner in the mode took about 3 min of one core (88 us simulated), 112 s at typical since xtrtol=7 (R5-7); .ci/run on a clean clone of 1917930 took 26 min 54 s (rows 1015 s, faults 388 s) and 141 core-minutes, within the 30-minute aim; on the six extracted blocks with their fingers joined (R6-1), 37 to 42 s a heavy-load run and .ci/run on a clean clone of c33f0f6 12 min 31 s and 56 core-minutes; on the extracted core, .ci/run on a clean clone of dc6bb70 14 min 24 s and 65 core-minutes: done
   * - R4-1
     - The specification's two kit rules (LU.b and the space beside a wide line) had no
       script of the project's own, and the project said nowhere why.
     - low
     - None written: signoff's drc runs the kit's whole KLayout deck with its
       recommended rules on every drawn block, and these rules are in it (LU.b; M1.e,
       M1.f, Mn.e, Mn.f, TM2.bR). The README says so beside the checks.
     - signoff run signoff/jindamp_core.toml (drc).
     - done
   * - R4-2
     - The README repeated the datasheet's pins, block diagram and figures, in long
       sentences of run provenance.
     - low
     - The README keeps what the IP is, the block diagram and the results table (one
       line naming the run), then set-up, make targets and folders; pins, conditions and
       every other figure are in the datasheet.
     - Read of the tree.
     - done
   * - R4-3
     - Two "name = value" parsers, the loop over the two probes written twice, the probe
       names written out in the datasheet's bench, and model/ and doc/ importing
       benches/; benches/trimdac.sp restored two sources that no sweep had moved.
     - low
     - One parser (meas/printed.py), the probes and their reading in meas/probes.py;
       model/ and doc/ import meas/ only; the two lines dropped (the trimdac bench
       prints the same figures).
     - pytest (tests/test_printed.py, tests/test_loop.py, tests/test_model.py).
     - done
   * - R4-4
     - One loop run (typical, seed 10) reached its operating point only through
       ngspice's transient fallback after gmin and source stepping failed.
     - medium
     - A pivot threshold of 1e-2 (pivrel) for every simulation; a .nodeset made it
       worse and rshunt was not enough (doc/notes/loop_operating_point.md).
     - The 88 loop runs of a sign-off run (both modes, four corners, ten seeds), each
       run's log.
     - done: no loop run through source stepping or the transient fallback, the same
       figures; every run still needs gmin stepping, since Newton from the default
       start does not converge in this circuit
   * - R4-5
     - `make typ` on a fresh clone failed every post script: spicelib lives in a virtual
       environment that was a manual step.
     - medium
     - The Makefile makes build/venv from requirements.txt (target venv, on which the
       simulating targets depend) and puts it first on PATH; .ci/run keeps only the
       system packages.
     - `make typ` on a fresh clone with a bare PATH and an empty HOME; .ci/run.
     - done: .ci/run on a clean clone of 803d389 runs `make test`, which made build/venv itself (rc 0)
   * - B-4
     - Switching the heavy-load legs in the bias block moved the normal mode's tail by
       -17 % (eight narrow units for one wide device) and then by -1.6 % (drain-side
       switches).
     - high
     - The switches steer gates only; each mode leg is its normal leg's device eight
       times in series (doc/notes/bias_mode_legs.md).
     - startup at the four corners, before and after: the normal mode's currents equal
       to the printed digit.
     - done
   * - B-5
     - With six periods a bit and the logic bench's comparator eight times slower than
       in the normal mode (6.6 us), the mode's decisions were read before the
       comparator had decided (logic bench: 1979 failures). Measured later at 1/8 tail
       current and 1 nF: up to 5.5 us.
     - high
     - K = 8, W = 1, R = 6: at most 58 periods from EN to DONE
       (doc/notes/heavy_load_bit_periods.md).
     - logic bench with the mode's comparator delay from dr1_comparator (5.48 us, 1 nF).
     - done
   * - B-6
     - At slow_hot the loop broken at M5's gate dips to only -180.8 deg, so in some seeds
       the band where the phase lies beyond -180 deg is empty and the conditional
       margin had no figure.
     - medium
     - Where the band is empty, the gain at the bottom of a dip that turns back within
       30 deg of -180 deg, above unity gain (doc/notes/conditional_margin_empty_band.md).
     - tests/test_loop.py (a dip short of -180 deg, its gain known; a shallow dip gives
       no figure); hl_inner_conditional at slow_hot over 10 seeds.
     - done: hl_inner_conditional has a figure in every seed (17.1 to 30.3 dB)

   * - R5-1
     - EN, CAL_EN and HEAVY_LOAD strapped to a supply ramping from 0 in 10 us: DONE
       after the normal mode's 17 periods and hl low, at every corner, with 1 nF on OUT.
     - high
     - hl is a flop that takes heavy_load at the edge where the logic reads CAL_EN,
       the first that sees the synchronised EN; the bias starts in the normal mode and
       switches to the mode's legs there (doc/notes/heavy_load_read_at_enable.md).
     - Logic bench: heavy_load rising with EN and one period after it, high only
       around EN's rise, changed after the reading edge; planted mode bugs (a latch at
       EN's rise, hl following the pin, hl not cleared, the first wait from hl) must
       fail it. powerup (own rows hl_powerup_mode, hl_powerup_done, hl_powerup_offset)
       and startup with hl rising 2 us after EN (hl_bias_switch, H-2's wait measured
       again) at every corner.
     - sign-off run of 2026-12-26 (00:52 UTC, `make signoff` on the tree committed with
       this row): powerup in the mode at every corner, DONE 56.5 us after the supply
       passes vdd/2, offset -0.063 to 0.114 mV; every bias branch within 2 % 2.3 to
       3.4 us after the switch against the nine periods before the first decision, so
       W stays 1; logic bench 0 failures in 5601 cases, each planted mode bug fails it:
       done
   * - R5-2
     - The heavy-load mode's whole bench without mismatch at slow_cold stopped on
       "timestep too small" at 10.5 us with the sign-off options, and every slow_cold
       whole run's first operating point came from the transient fallback.
     - medium
     - Stage 2 floated with EN low (v2 near 0.7 V from leakage, ML on and sinking the
       load's current): two clamps hold v2 at vss and the mirror off while EN is low
       (doc/notes/stage2_floating_when_disabled.md).
     - Every whole run of the sign-off run and of `make sweeps` (the mode at the four
       corners, without mismatch and with ten seeds), each run's log; idd_off's
       out_off_na in the datasheet.
     - sign-off run of 2026-12-26 (00:52 UTC): all 96 whole runs and the 4 powerup runs
       ran to their ends, each operating point by gmin stepping; `make sweeps` (01:17 to
       01:36 UTC): the 44 runs of the mode at the four corners, with and without
       mismatch, ran to their ends and hold the mode's rows (doc/crossings.md); with EN
       low OUT sinks 0.55 nA at typical and sources 12 nA at slow_hot (idd_off): done
   * - R5-3
     - The datasheet's load curve judged the heavy-load mode by its conditional margin
       alone; by both rules the mode served 100 pF to 1 nF (inner gain margin 9.0 dB at
       47 pF, slow_cold), and 220 pF stood as its lower end without a reason.
     - medium
     - The stage-2 mirror at L 0.5u (the same W/L), which moves its pole above the
       loop's -180 deg crossing near 58 MHz; the datasheet judges every load by every
       rule of its mode and states each range with the rule that ends it
       (doc/notes/heavy_load_light_load_margin.md).
     - loop_cl and loop_cl_hl at the four corners (`make datasheet`), gm_inner_cl*_db
       printed for each load; tests/test_datasheet.py and test_datasheet_table.py.
     - `make datasheet` on f7950ec (2026-12-26, 01:18 to 01:41 UTC): the mode's inner
       gain margin at 47 pF 13.2 to 14.9 dB over the corners (9.0 to 11.2 before), its
       phase margin at 1 nF unchanged (58.0 deg at fast_cold); the datasheet states 47 pF
       to 220 pF in the normal mode (the loop at M5's gate unstable at 470 pF) and 47 pF
       to 1 nF in the heavy-load mode (at 2.2 nF the phase margin at OUT falls to 28 deg
       at fast_cold): done
   * - R5-4
     - In the heavy-load mode M2 was 15 mV short of saturation at a 0.2 V input at
       slow_hot, so a calibration there landed further from zero.
     - medium
     - Stage 2's sink at about 0.45 of its current in the mode (nb's mode diode 1.4u/2u),
       which brings v1 down towards d1; the cost is the mode's phase margin at 1 nF over
       mismatch (doc/notes/heavy_load_input_range.md).
     - dr2_range with bench copies of the tail and of one M2 unit held at the extracted
       nodes' voltages: own rows m2_saturation and hl_m2_saturation at every corner.
     - same sign-off run: M2's margin at 0.2 V 12.4 mV in the mode and 33.8 mV in the
       normal mode (slow_hot, the least); the mode's phase margin at 1 nF 51.6 deg in
       its worst seed (fast_cold) against 58.6 before; its comparator's slowest decision
       5.73 us (slow_cold) against 6 us: done
   * - R5-5
     - The datasheet's calibration plot showed codes that the logic never held where the
       trim bits change a few picoseconds apart (48 at 9.5 us in the typical seed).
     - low
     - The code is read 50 ns after each rising edge of CLK (saved by the whole bench)
       and held to the next (meas.whole.held_codes).
     - tests/test_datasheet_table.py: bits 10 ps apart show no intermediate code; a
       file without v(clk), cut short or missing fails.
     - done (`make datasheet` of 2026-12-26)
   * - R5-6
     - The bias block's comments told the heavy-load mode's design story in six to eight
       lines beside the devices.
     - low
     - Each comment gives the action and its reason; the story stays in doc/notes/.
     - Read of circuits/jindamp_bias.sp.
     - done
   * - R5-7
     - .ci/run took 35 min and 204 core-minutes of CPU on a clean clone; on two cores
       that is about 105 of the 120 minutes allowed.
     - medium
     - xtrtol=7 (ngspice had cut trtol to 1 in every deck with XSPICE devices), the
       stage-2 clamps (no transient fallback at slow_cold), the drift bench by
       bisection, the heavy-load comparator bench at a 10 ns largest step
       (doc/notes/ci_time_whole_bench.md).
     - The same run folders timed before and after in one session; .ci/run on a clean
       clone timed (README).
     - The runs in the note: the whole bench 0.65 to 0.71 of its time with its figures
       unchanged in the digits printed; `make signoff` on 1265f04 took 25 min 5 s and
       145 core-minutes (user plus sys) on 8 cores; .ci/run on a clean clone of 1917930 took
       26 min 54 s and 141 core-minutes (204 before), under the limit of 200 and over the
       aim of 120 (signoff/pending)
   * - R6-1
     - Magic writes every finger as an instance (716 for the six blocks, 160 in the
       output stage alone). A copy with the four new blocks split that way ran the whole
       bench in 1.33 times its time: CI would have come to about 185 of its 200
       core-minutes.
     - medium
     - `make pex` joins parallel fingers (layout/merge.py) into 150 instances, widths,
       areas and perimeters summed and ng set; signoff simulates that netlist through
       `extracted` and checks it against the schematic (doc/notes/pex_fingers_merged.md).
     - tests/test_merge.py (fingers drawn either way round, zero areas, garbled input);
       signoff's pex and lvs of the six blocks; a merged and a split four-finger device
       carry the same current to six digits.
     - done: one whole run at each corner took 17 to 19 s (37 to 42 s in the heavy-load
       mode) against ~40 s (112 s) before; .ci/run on a clean clone of c33f0f6 took
       12 min 31 s and 56 core-minutes (141 before)
   * - R6-2
     - bias_startup (at most 2 us) read 2.18 us at slow_hot with the bias block and DAC
       extracted: the DAC line's detector fired ~90 mV past pbd's level.
     - high
     - The detector's 16 units are drawn at 0.5u/5u, half the DAC unit's length, so they
       outrun the sink earlier and answer faster (doc/notes/bias_startup_extracted.md).
     - startup at the four corners, both modes.
     - done: 1.05 to 1.60 us (slow_hot); 2.29 to 3.50 us from the mode's switch
   * - R6-3
     - hl_comparator_fall (at most 6 us) read 6.85 us at slow_cold: in calibration S1S
       ties Cm1's bottom plates (72 fF to the substrate) to v1, whose time constant in the
       mode is ~1.3 us, and the output then took 1.2 us to lift 1 nF to the NAND's
       threshold.
     - medium
     - COMP is read from a copy of the output stage without its load (MR against one
       MP unit into cr, then NAND(cr, cal)) in the drawn core. A first fix read v2
       through an OR2 and lost the output stage's gain: at fast_hot_low the normal
       mode's decision stuck. A PMOS holds cr at vdd while cal is low, since with EN
       low the copy is off and cr floated (doc/notes/heavy_load_comparator_extracted.md).
     - dr1_comparator at the four corners in both modes; dr4_polarity; the crossings.
     - done: t_fall 3.47 to 5.63 us in the mode (slow_cold), 6 % inside the row
   * - R6-4
     - The loop, dr2_range and model benches read M9, M10 and ML by device name, and
       dr5_ksweep altered M9's and M10's multipliers: none of them exist in an
       extracted netlist.
     - low
     - Copies held at the extracted nodes by B sources (mm_ok=0, so no draw of their
       own); the k sweep adds (100/k - 1) times a copy's current at X with F sources.
     - loop, dr2_range, dr5_ksweep and model at typical on the six extracted blocks.
     - done: k = 100 reads the loop bench's 73.3 deg and 14.7 dB
   * - R6-5
     - The circuit faults cm2_below_c2 and pbd_full_in_heavy_load patched schematics
       whose layouts now exist, so the extraction no longer matched and the runs gave
       no value.
     - low
     - Each patch changes the schematic and the layout script alike and the fault
       rebuilds with `make pex`.
     - signoff's faults check.
     - done: 5 of 5 faults caught
   * - R6-6
     - The kit gives the four drawn Cm1 units 11.75 pF; at wcs (1.1x) that passes the
       12.89 pF that gm1's row of 162 uS allows for 2 MHz.
     - low
     - stage1_gm1 tightened to 163 uS, which allows 12.97 pF (out_cm1).
     - stage1 and out benches at the four corners.
     - done: gm1 196.5 uS at slow_hot; Cm1 10.56 to 12.91 pF
   * - R6-7
     - The block benches found figures that the size comments did not give: MP 0.45 mA
       (0.5 designed), xb 0.37 to 0.40 V and X ~0.39 V (0.33 V designed), M10 5.6 uA,
       nb's copy 14 uA, and S2 up to 1.08 kOhm in a slow_cold seed.
     - low
     - Comments corrected; no size changed. Rows on each block (jindamp_core.toml) hold
       what the loop needs: gmL >= 5 mS, k within 45 to 140, S2 within its 2 kOhm budget.
     - bias, stage2, out and dfc benches at the four corners, 5 seeds where matching
       decides.
     - done
   * - R6-8
     - The stretch row inner_loop_margin (45 deg) fell from 50.2 to 44.4 deg at
       fast_cold with the four new blocks extracted.
     - low
     - None yet; stretch, in signoff/pending.
     - loop at the four corners.
     - open
   * - R7-1
     - The loop bench breaks the loop at M5's gate, which lies inside the extracted core's
       flat netlist.
     - medium
     - layout/split.py copies the extracted core and moves the gates of M5 and its
       cascode to a new port v1g (refused if any other gate sits on v1); the wiring stays
       on v1's driving side. The loop, loop_cl, dr1_comparator and model decks take that
       copy (build/pex/jindamp_core_split.spice).
     - tests/test_split.py; loop at the four corners against core_loop (the core alone,
       out probe only).
     - done
   * - R7-2
     - The first core extraction had its ports out of the schematic's order and its
       blocks' nets as instance/net, which the loop bench's copy (instantiated by
       position) and its probes could not use; the model's noise shares need device
       names by block.
     - low
     - merge.py orders the ports as the schematic does and writes instance_net; the
       model's noise deck takes the core's instance list over the extracted blocks
       (doc/notes/core_extraction_names.md).
     - tests/test_merge.py; model at the four corners.
     - done
   * - R7-3
     - A slip in the core's wiring (the cut that joins v2 to M9's gate and Cm2's plate
       left out) must not pass.
     - low
     - Planted as tests/faults/core_dfc_v2_open.patch.
     - signoff/jindamp_core.toml's faults check: lvs fails.
     - done
   * - R7-4
     - The drawn wiring between the blocks replaces the estimated loads (20, 30 and 50 fF
       on v1, v2 and out): the top level adds 3.5, 4.4 and 7.1 fF (the flat core's
       capacitance on each net less the blocks' own), as the blocks abut and v1 and v2
       run a few tens of micrometres.
     - low
     - None needed; the estimates were on the safe side.
     - The sign-off run on the extracted core (README).
     - done: unity-gain bandwidth 2.41 MHz at slow_hot, as with the estimates
   * - R8-1
     - CLK's high ends rested on the reconnection bench; above 1 MHz DONE rose before
       OUT recovered. EN's power-up rule was missing.
     - low
     - High ends at 1 MHz; EN's rule stated.
     - whole, powerup (tclk, tramp set)
     - done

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
