# jindamp

jindamp is a three-stage CMOS operational amplifier IP for the analog pins of a
microcontroller, on IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd), for 1.08 to 1.32 V and
-40 to 125 C. It drives 10 kOhm in parallel with 100 pF as a unit-gain follower with a
unity-gain bandwidth of 2 MHz or more. Its frequency compensation is damping-factor
control (DFCFC), and it trims its own input offset at every enable: a 6-bit current DAC in
the first stage's load, set by a successive-approximation search in SystemVerilog that
runs the amplifier open loop as a comparator.

The circuit is hand-written SPICE (circuits/, one block a file), simulated in ngspice with
the kit's models; the calibration logic (rtl/) runs inside ngspice through d_cosim as a
Verilator library. The first stage and the trim DAC are drawn (layout/, Magic Tcl on the
kit's device generators) and every bench simulates their extracted netlists; the other
blocks are schematics with estimated wire loads.

## Block diagram

```
                                +---- S1 ---- Cm1 11.7 pF -------------------------------+
                                |     (in cal: S1 open, Cm1's freed plate tied to v1)     |
 INP --Sp--+------------------+ |                                                         |
           |  STAGE 1         | | v1   STAGE 2                 v2  STAGE 3                 |
 INN --Sn--+-> PMOS pair M1/M2+-+----> NMOS CS M5 -> PMOS ----+---> NMOS CS ML ----------+--> OUT
      (Ss ties M1's gate to INP)      mirror M6/M7 (1:2)       |    PMOS source MP 0.5 mA |  10k || 100p
           self-cascode NMOS load     (non-inverting, +gm2)    |    (inverting, -gmL)     |  to 0.3 V
                 ^ d1       ^ v1                               +-- S2 -- Cm2 8 pF -- X <- DFC: M9 (gate v2),
                 |          |                                          (likewise)       M10, Rx to xb
     TRIM DAC: 64 units of 20 nA, bit k = 2^k units steered to v1 (1) or d1 (0), with its
               32-unit reference in one array; a half-LSB unit into d1 only during the search
 IBIAS (5 uA) -> BIAS: simple mirrors -> pb1 pbo pbx pbd nb xb;  EN low: every branch off
 CLK, EN, CAL -> CALIBRATION LOGIC (SystemVerilog SAR, d_cosim) -> cal, t[5:0], DONE
                 COMP <- NAND(OUT, cal)  (kit cell)
```

| block | file | what it is |
|---|---|---|
| jindamp_bias | circuits/jindamp_bias.sp | 5 uA reference, one gate line per consumer, start-up kick on the DAC line, EN off |
| jindamp_stage1 | circuits/jindamp_stage1.sp | PMOS pair (160u/1u a side as 8 units, weak inversion), self-cascode mirror load, input switches Sp Sn Ss; drawn |
| jindamp_trimdac | circuits/jindamp_trimdac.sp | 6-bit binary current DAC: 64 separate 0.5u/10u units and their 32-unit reference, LSB 0.2 mV; netlist typed out by circuits/jindamp_trimdac.py; drawn |
| jindamp_stage2 | circuits/jindamp_stage2.sp | NMOS M5 into a PMOS mirror 1:2 against a self-cascode sink: gm2 ~ 0.2 mS |
| jindamp_out | circuits/jindamp_out.sp | ML 114u/0.13u (gmL ~ 8.5 mS), MP 0.5 mA, Cm1 with S1 and its shorting switch |
| jindamp_dfc | circuits/jindamp_dfc.sp | M9/M10 replicas of ML/MP at k = 100, Cm2, S2 (transmission gate), Rx |
| jindamp_core | circuits/jindamp_core.sp | the level above the leaves, with the kit inverter and the NAND readout |
| jindamp_cal | rtl/jindamp_cal.sv | the search: EN reset to 100000, two-flop synchroniser, two CLK periods a bit |
| jindamp | benches/jindamp.inc | the whole circuit: core and logic, kit cells at the logic's boundary |

## Pins

The whole amplifier, jindamp (benches/jindamp.inc), ports in this order:

| pin | type | direction | level or range | function |
|---|---|---|---|---|
| vdd | supply | - | 1.08 to 1.32 V | supply |
| vss | ground | - | 0 V | ground and substrate |
| inp | analog | in | 0.2 to 0.4 V | non-inverting input |
| inn | analog | in | 0.2 to 0.4 V | inverting input (tied to out in the follower) |
| out | analog | out | 0.2 to 0.4 V in the follower | output; 10 kOhm \|\| 100 pF to 0.3 V |
| ibias | analog | in | 5 uA into the pin | bias reference, from the microcontroller |
| en | digital | in | vss / vdd | enable; low: every bias branch off and the logic reset (code 100000, done low) |
| clk | digital | in | 1 MHz, vss / vdd | calibration clock; without it done never rises |
| cal_en | digital | in | vss / vdd | high at en's rise: calibrate; low: keep mid-scale 100000 |
| done | digital | out | vss / vdd | high once the amplifier is trimmed and compensated again |
| t5..t0 | digital | out | vss / vdd | the trim code (TRIM[5:0]), for observation |

Sequence (rtl/jindamp_cal.sv): en rises; two clk edges synchronise it; cal rises and
each bit, MSB first, is set and decided two periods later from comp (kept while comp =
0); cal falls after bit 0, and done rises two periods after that: at most 17 periods
(17 us at 1 MHz) from en to done, 5 with cal_en low. Calibrate with inp at the
operating common mode.

The blocks' ports, in order (the levels are the typical design point):

| block | ports | what the inner ports are |
|---|---|---|
| jindamp_core | vdd vss inp inn out ibias en cal t5 t4 t3 t2 t1 t0 comp | cal: high during the search (from the logic); comp = NAND(out, cal), the comparator's output in calibration |
| jindamp_bias | vdd vss ibias en nb pb1 pbo pbx pbd xb | nb: stage 2's sink line; pb1: the tail's line (20 uA); pbo: MP's line (0.5 mA); pbx: M10's line and xb's source; pbd: 0.64 uA drawn from the DAC's reference; xb: X's level, ~0.33 V through 33 kOhm |
| jindamp_stage1 | vdd vss inp inn cal calb pb v1 d1 | calb: cal's complement; pb: the tail's gate line; v1: output (M2/M4 drains, ~0.33 V); d1: the mirror's diode node |
| jindamp_trimdac | vdd vss pb t5 t4 t3 t2 t1 t0 cal d1 v1 | pb: the units' gate line, its reference diode inside; t_k = 1 steers 2^k units into v1; cal: the half-LSB unit into d1 |
| jindamp_stage2 | vdd vss v1 nb v2 | v2: output, ML's gate (~0.45 V) |
| jindamp_out | vdd vss v2 v1 pb out cal calb | pb: MP's gate line; v1: Cm1's other plate |
| jindamp_dfc | vdd vss v2 pb xb cal calb | pb: M10's gate line; xb: the level for X |
| jindamp_cal | clk en cal_en comp -> cal trim[5:0] done | SystemVerilog; through d_cosim as rtl/jindamp_cal_cosim.v |

## Results

From the CI run (`.ci/run` on a clean clone, env -i, empty HOME) of commit 28dd612,
2026-12-25: `signoff run signoff/jindamp.toml`; the CI run of c16da7a gave the same
figures within 0.1 uV of offset and 1.3 ns of settling. The rows of the model, the logic
and the flow, the model's own row and the faults come from `signoff run
signoff/jindamp.toml` on the tree committed with them (2026-12-25, 10:11 to 11:04 UTC,
SIGNOFF PASS), which gave every transistor row below again to the digits shown. The CI run of 80be087 (2026-12-25, 12:10 to 12:31 UTC, SIGNOFF PASS on both configurations) gave every figure of this table again to the digits shown. The first stage and the trim DAC are
**extracted** (Magic, capacitance only) in every figure below; the bias, second stage,
output stage and DFC block are **schematic** with estimated wire loads. Corners: typical
(tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 125 C), fast_cold
(ff, 1.32 V, -40 C), passives with the transistors. Follower at 0.3 V, 10 kOhm || 100 pF;
seeds are the kit's mismatch draws.

| row | limit | typical | worst (corner) | run | source |
|---|---|---|---|---|---|
| DC open-loop gain | >= 80 dB, every corner | 96.4 dB | 90.5 dB (slow_hot) | loop | extracted stage 1 and DAC |
| Unity-gain bandwidth | >= 2 MHz, extracted core, worst corner | 3.72 MHz | 2.41 MHz (slow_hot) | loop | extracted stage 1 and DAC |
| Phase margin | >= 50 deg, every corner | 73.5 deg | 70.1 deg (fast_cold) | loop | extracted stage 1 and DAC |
| Offset after calibration | within +-0.6 mV, 20 seeds a corner | -0.040 to 0.068 mV | -0.074 to 0.119 mV (slow_hot) | whole | extracted stage 1 and DAC |
| Offset before trim (reported) | - | sigma 0.50 mV | -1.31 to 0.97 mV (80 seeds) | whole | extracted stage 1 and DAC |
| Calibration time | <= 20 us from enable, every corner and seed | 16.2 us | 16.2 us | whole | extracted stage 1 and DAC |
| Supply current | <= 1 mA, typical | 0.59 mA | - | whole | extracted stage 1 and DAC |
| Follower settling, 0.2 V step to 1% | <= 1 us, typical | 0.18 us | - | whole | extracted stage 1 and DAC |
| Follower error after the step | within +-1 mV, every corner | 0.037 mV | 0.037 mV (typical) | whole | extracted stage 1 and DAC |
| Bias start-up, every branch within 2% | <= 2 us, every corner | 1.41 us | 1.74 us (slow_hot) | startup | extracted DAC as the DAC line's load |
| Model against transistors (UGB) | <= 15%, every corner | 0.60% | 1.28% (fast_cold) | model | model beside the extracted stage 1 and DAC |
| Input noise at 100 kHz (stretch) | <= 25 nV/rtHz | 17.7 nV/rtHz | 23.5 nV/rtHz (slow_hot) | noise | extracted stage 1 and DAC, .noise estimate |
| Offset drift after calibration (stretch) | <= 5 uV/C, 20 seeds, typical | 0.07 to 4.90 uV/C | 4.90 uV/C | drift | extracted stage 1 and DAC |
| Logic bench, reset test | 0 failures, 0 unknowns | 0 failures (4401 cases), 0 unknowns | - | logic | RTL in Icarus |
| Stock flow: route, setup and hold slack at slow and fast | 0 violations, slack >= 0 | 0 violations | hold 0.12 ns (fast), setup 498.3 ns (slow) | flow | stock OpenROAD flow, routed |

The project's own rows, same run: phase margin at least 68.3 deg over 10 seeds a corner
(fast_cold); the DFC node X at least 0.22 V above M9's Vds,sat and 0.33 V below
vdd - Vsd,sat(M10) (slow_hot); the offset one microsecond after done within -0.053 to
0.098 mV over the 80 runs (review DR-8); the trim loop's sign right at every corner
(dr4_polarity: comp = vdd at code 111111, below 3 uV at 000000). The loop broken at M5's
gate, which opens the Cm1 loop too, is stable at every corner and seed, with 41.9 deg at
fast_cold and 35.9 deg in its worst seed against the own stretch goal of 45 (listed in
signoff/pending). Gain margin of the loop gain: 14.3 dB at typical, 11.9 dB at fast_cold.
The model's inner pole pair has a damping of at least 0.61 (slow_cold) against the own
row's 0.5. The planted faults (tests/faults/) are each caught: Cm2 below C2/2 by
phase_margin and, the same patch, by the model's model_inner_damping (0.25 to 0.30 over the corners);
the DAC's steering pairs swapped by trim_polarity_ones; one DAC unit wired to the wrong bit
by lvs; the search keeping a bit on comp = 1 by logic_bench.

The datasheet (doc/datasheet.md) adds the figures that an integrator looks for (PSRR,
CMRR, slew rate, swing, settling to 0.1% and 0.01%, phase margin against load, supply
current with EN low, EN to DONE, noise density), from its own benches. One of them bounds
the load: with 470 pF beside 10 kOhm the loop broken at M5's gate fails the stability rule
at every corner and a 10 mV step overshoots by 19 to 33%; from 47 to 220 pF the phase
margin is 56 deg or more.

Crossings of the ranges (fast and hot at 1.08 V, slow and cold at 1.32 V, passives
against transistors): every row holds, on the schematic before drawing (doc/crossings.md).

## Model

model/ is the follower's model, written as its equations read: model/loop.py holds the
four node equations (v1, v2, out and the DFC node X) with the three stages'
transconductances, Cm1, the DFC branch (gm4 = gm9, Cm2 and X's conductance through Rx),
the node capacitances, RL, CL and the output conductances, and gives the loop gain's
poles and zeros, unity-gain frequency, phase and gain margins and the follower's step
(python-control); model/offset.py runs the search as rtl/jindamp_cal.sv does (MSB first,
a bit kept while comp = 0, the half-LSB unit on during the search) over 10,000 seeds a
corner; model/noise.py sums every device's contribution of the follower's .noise. Its
parameters come from block simulations at the same corner, in the one command bench
`model` (model/bench.py, decks in model/decks.py): the follower's operating point, each
stage as a two-port at that point (Y-parameters at 1 kHz and 1 MHz), the DFC block driven
at v2, the 64 trim codes' currents, 20 mismatch seeds of the raw offset, and the
follower's .noise. The same command then runs benches/loop.sp on the same netlists, and
compares. Every figure in this table comes from the **model**, except the transistor
column (**extracted** first stage and DAC, the other blocks schematic); sign-off run of
2026-12-25 in the working tree (`signoff run signoff/jindamp.toml`, the tree as
committed with this table).

| corner | UGB, model | UGB, transistors | error | PM, model | GM, model | inner pair: damping, frequency | LSB | share within +-0.6 mV (10,000 seeds) | input noise, 100 kHz |
|---|---|---|---|---|---|---|---|---|---|
| typical | 3.69 MHz | 3.72 MHz | 0.60% | 77.3 deg | 19.1 dB | 0.78, 29.7 MHz | 0.135 mV | 100% (largest 0.067 mV) | 17.7 nV/rtHz |
| slow_cold | 3.90 MHz | 3.90 MHz | 0.06% | 78.9 deg | 16.7 dB | 0.61, 28.1 MHz | 0.082 mV | 100% (largest 0.041 mV) | 15.2 nV/rtHz |
| slow_hot | 2.41 MHz | 2.41 MHz | 0.03% | 78.5 deg | 19.4 dB | 0.74, 20.9 MHz | 0.168 mV | 100% (largest 0.084 mV) | 23.5 nV/rtHz |
| fast_cold | 5.52 MHz | 5.60 MHz | 1.28% | 75.2 deg | 17.6 dB | 0.77, 36.3 MHz | 0.122 mV | 100% (largest 0.061 mV) | 13.9 nV/rtHz |

The model's phase and gain margins read 2 to 5 deg and 3 to 5 dB above the transistor
loop's (73.5 deg and 14.3 dB at typical): its stages are single-pole two-ports, without
the mirror's pole in the second stage or the switches' resistance in series with Cm1 and
Cm2. Its offset record leaves out the DAC units' mismatch (the codes' currents are taken
at the corner without mismatch) and the comparator mode's difference from the follower
(about 0.1 mV, design review DR-1). The first stage gives 96 to 98% of the noise.

## Layout

| block | size | drawn as | checks (`signoff run signoff/jindamp_core.toml`, CI run of 28dd612) |
|---|---|---|---|
| jindamp_stage1 | 55.6 x 31.4 um (1743.5 um2 with its ring) | pair: 16 units of 20u/1u in two rows, ABBABAAB over BAABABBA, one-finger dummies at the row ends, its own n-well tied to tail; mirror M3C M3 M4 M4C M4C M4 M3 M3C in one row with dummies; tail in its vdd well; switches beside; substrate ring | drc 0, lvs match, pex 199 fF of wiring; gm1 at least 196 uS (slow_hot) against 162, no mismatch |
| jindamp_trimdac | 71.2 x 68.3 um (4865 um2) | 5 x 35 array of 0.5u/10u units: the 32 reference units and each bit's units point-symmetric about the centre (bit 0), the half unit beside it, dummies all round; steering switches and inverters below, a substrate-tie row by the inverters' NMOS | drc 0, lvs match, pex 458 fF of wiring (294 fF on pb); DNL of the mid step within 0.15 mV and the largest within 0.5 LSB (no mismatch: both below 1e-4) |

![first stage](doc/layout_jindamp_stage1.png)
![trim DAC](doc/layout_jindamp_trimdac.png)

The pictures are made by `make layout-png` (layout/render.py) from the built GDS.

## Set-up

    make typ     # the whole amplifier at typical: every bench, the 20 seeds of the
                 # whole bench, and its table of results (build/typ/spec/table.md)
    make test    # the test command: pytest, then `signoff run` whole on each
                 # configuration in signoff/

| target | what it does |
|---|---|
| cosim | the calibration logic as a d_cosim library (Verilator, through ngspice's vlnggen) |
| layout | the drawn blocks' GDS in build/layout/, from layout/*.tcl (Magic) |
| lvs | drc and lvs of the drawn blocks, through `signoff run signoff/jindamp_core.toml --only drc,lvs` |
| pex | the extracted netlists that the benches simulate, build/extracted/CELL.spice (`signoff extract`) |
| typ, corner, mc | every bench at typical with its seeds; every bench at the four corners without mismatch; the whole bench over 20 seeds at typical |
| sweeps | the crossings (sweeps/crossings.toml), results kept in build/sweeps/ when a row fails |
| layout-png | the layout pictures in doc/ |
| model | the model's command bench at the four corners (build/model/spec): block simulations, the model's figures, and the transistor loop beside them |
| logic | the logic's self-checking bench and reset test in Icarus (build/logic), then the stock OpenROAD flow (build/flow) |
| datasheet | the datasheet's own benches at the four corners (sweeps/datasheet.toml, results kept in build/datasheet when one fails), then doc/datasheet.md and doc/datasheet_*.png from that run and the last sign-off run (build/signoff/jindamp, from `make test` or `make signoff`) |

`.ci/run` installs what it uses (a Python virtual environment under build/ for
requirements.txt), builds the logic and the layouts, runs `make test`, and prints
signoff/pending.
Outside CI, make the same environment first and put it first on PATH, as `.ci/run`
does; the targets that run the model or the sign-off command need it:

    python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt
    export PATH=$PWD/build/venv/bin:$PATH

## Tools

- ngspice 45 with XSPICE d_cosim and its vlnggen script, and Verilator 5 (the logic as a
  d_cosim library);
- Magic 8.3 with the kit's device generators, and Netgen and KLayout through `signoff`;
- the IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2: sg13_lv models, cap_cmim, rppd, the
  standard cells' SPICE, the magic and klayout folders);
- Icarus Verilog 13 (iverilog -g2012, vvp) for the logic's bench and reset test;
- the kit's stock OpenROAD flow ($FLOW_HOME, default /opt/orfs/flow, platform
  ihp-sg13g2) with Yosys (its built-in slang front end) and OpenROAD;
- Python with numpy, scipy, spicelib, control, matplotlib and pytest
  (requirements.txt), and $PYTHON_EXE's klayout module for the layout pictures;
- `signoff`, the machine's sign-off command, which the project needs: it runs the benches
  at the corners and mismatch seeds of the locked limits (signoff/jindamp.limits.toml and
  signoff/jindamp_core.limits.toml, equal copies of the locked files), checks the drawn
  blocks (drc, lvs, pex), plants the faults, and judges every row. Only a last line of
  SIGNOFF PASS from `signoff run` is signed off. jindamp_core ends with SIGNOFF PASS, and
  so did jindamp in the sign-off run of 2026-12-25 (10:11 UTC): every locked row is
  built and met and the four planted faults are caught. The project's own open items
  (the later 1 nF variant, the stretch goal not met, the listed misses) stand in
  signoff/pending, which CI prints; signoff does not read those rows.

## Benches

| bench | circuit | prints |
|---|---|---|
| loop | follower at 0.3 V, 10 kOhm \|\| 100 pF, two Tian probes (out to INN; v1 to M5's gate), 100 points a decade | gain_db, ugb_mhz, pm_deg (not printed when either probe's loop fails the stability rules), pm_inner_deg, gm_db, the DFC node's saturation margins |
| whole | the whole circuit with its logic: EN with CAL low, EN with CAL high at 0.3 V, then 0.2 V and a step to 0.4 V (28 us) | offset_raw_mv, cal_time_us, offset_mv (at done), offset_1us_mv, code, recon_out_v, idd_ma, settle_us, step_error_mv |
| startup | bias block with its consumers (the DAC as itself), EN step | settle_us (every branch within 2%) |
| noise | follower, .noise | vn_100k_nv, vn_1k_nv |
| drift | follower; code found at 27 C by a .dc sweep, held at -40 and 125 C | uv_per_c (box), offsets, correction |
| stage1 | the first stage alone, v1 held at d1's level | gm1_us, tail current, d1's level |
| trimdac | the DAC alone, codes 0 to 63 | unit current, DNL, INL, mid-scale step, headroom, edge charge, pb start-up |
| model (command) | model/bench.py: the follower's operating point, each stage as a two-port (first stage with the DAC, second stage, output stage with Cm1), the DFC block driven at v2, 20 mismatch seeds of the raw offset, the follower's .noise with every device's contribution, then benches/loop.sp on the same corner | ugb_error_pct, ugb_mhz, ugb_tran_mhz, gain_db, pm_deg, gm_db, zeta_inner, inner_pair_mhz, zeta_estimate, step_overshoot_pct, offset_raw_sigma_mv, offset_lsb_mv, offset_dnl_max_lsb, offset_cal_max_mv, offset_share, noise_100k_nv, noise_stage1_share |
| logic (command, no corner) | benches/logic.sh: rtl/tb/jindamp_cal_tb.sv (self-checking, around a model of the comparator and DAC) and rtl/tb/jindamp_cal_reset_tb.sv (four-state reset test) in Icarus | failures, residual_max_lsb, unknown_outputs, cases |
| flow (command, no corner) | flow/run.sh: jindamp_cal through the stock OpenROAD flow (CORNERS = slow fast, 5% derate, 1 MHz), then one OpenROAD session a corner on the routed design | route_violations, setup and hold slack at slow and fast |
| dr1, dr2, dr4, dr5 | the design review's tests (doc/design_review.rst) | see each deck |

The measurement code (meas/: raw files through spicelib, the Tian loop gain, the margin
extractor, the whole-bench reader) is tested in tests/ on inputs with known answers
(tests/cases/).

## Simulation and CI time

The whole bench simulates 28 us (the limit is 30 us). With the first stage and the DAC
extracted, one whole run takes about twice what the schematic took (at typical, two runs
side by side: 55 s on the schematic, 118 s extracted). CI, `.ci/run` on a clean clone
with 8 cores, env -i and an empty HOME: 20 min 23 s on 80be087 (2026-12-25, 12:10 to
12:31 UTC, rc 0), within the 30-minute aim. Of it: pytest 50 s, the spec check of
signoff/jindamp.toml 964 s (84 whole runs, 44 loop runs, 20 drift runs, the model at four
corners, the logic, the flow and the rest), its four faults 159 s (the model's fault runs
the model at four corners), and signoff/jindamp_core.toml 29 s. The spec check before the model,
the logic and the flow were added took 2208 s on c16da7a and 2231 s on 28dd612 on the machine used before (`.ci/run` 39 min 54 s
and 40 min 4 s), with 8 cores too: CI's time depends on the machine, and the earlier
figures are over the aim. The whole bench's largest step went from 5 to 20 ns between those two runs
(one slow_cold run beside another: 2 min 15 s against 1 min 48 s); in CI it saved only
23 s of the spec check, and moved no figure by more than 0.1 uV of offset or 1.3 ns of
settling.

## Documents

- doc/datasheet.md: the datasheet (features, pins, operating conditions, one table of
  every figure with its conditions, source and run, then the curves), generated by
  doc/datasheet.py from doc/datasheet.in.md (`make datasheet`).
- doc/design_review.rst: the project's review table (failing case, severity, fix, test or
  run, status) for the plan's design review DR-1 to DR-11, R2-1, R2-2, R3-1 to R3-3, the
  model's agreement M-1, and B-1 to B-3.
- doc/crossings.md: the crossings' table, with the run that made it.
- doc/notes/: one short note for each design failure met, with its cause and fix.
