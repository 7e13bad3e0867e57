# jindamp

jindamp is a three-stage CMOS operational amplifier IP for the analog pins of a
microcontroller, on IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd), for 1.08 to 1.32 V and
-40 to 125 C. As a unity-gain follower it drives 10 kOhm in parallel with 100 pF at a
unity-gain bandwidth of 2 MHz or more. Its frequency compensation is damping-factor
control (DFCFC), and it trims its own input offset at every enable: a 6-bit current DAC
in the first stage's load, set by a successive-approximation search in SystemVerilog
that runs the amplifier open loop as a comparator. A pin, heavy_load, selects a mode for
loads up to 1 nF, in which the input pair runs at about 1/9 of its current (and the trim
DAC at 1/3, the second stage at 0.45) and the search takes longer.

The circuit is hand-written SPICE (circuits/, one block a file), simulated in ngspice
with the kit's models; the calibration logic (rtl/) runs inside ngspice through d_cosim
as a Verilator library. All six analog blocks are drawn (layout/, Magic Tcl on the kit's
device generators), and one more script places and wires them with the kit's inverter
and NAND2 and the comparator's readout (a small unloaded copy of the output stage) into
the core, jindamp_core (0.051 mm2, with a LEF abstract for an integrator).
Every bench simulates the extracted core, or the extracted blocks where a bench takes
one block alone.
The datasheet (doc/datasheet.md) has the pins, the operating conditions in each mode,
every figure with its conditions and run, and the curves.

## Block diagram

```
                                +---- S1 ---- Cm1 11.7 pF -------------------------------+
                                |     (in cal: S1 open, Cm1's freed plate tied to v1)     |
 INP --Sp--+------------------+ |                                                         |
           |  STAGE 1         | | v1   STAGE 2                 v2  STAGE 3                 |
 INN --Sn--+-> PMOS pair M1/M2+-+----> NMOS CS M5 -> PMOS ----+---> NMOS CS ML ----------+--> OUT
      (Ss ties M1's gate to INP)      mirror M6/M7 (1:2)       |    PMOS source MP 0.5 mA |  10k || 100p
           self-cascode NMOS load     (non-inverting, +gm2)    |    (inverting, -gmL)     |  (1 nF: heavy_load)
                 ^ d1       ^ v1                               +-- S2 -- Cm2 8 pF -- X <- DFC: M9 (gate v2),
                 |          |                                          (likewise)       M10, Rx to xb
     TRIM DAC: 64 units of 20 nA, bit k = 2^k units steered to v1 (1) or d1 (0), with its
               32-unit reference in one array; a half-LSB unit into d1 only during the search
 IBIAS (5 uA) -> BIAS: simple mirrors -> pb1 pbo pbx pbd nb xb;  EN low: every branch off,
                 v2 clamped low, so OUT is left to its load
                 hl high: pb1 at 1/8, pbd and its detector 1/3, nb 0.45 (gate-switched legs)
 CLK, EN, CAL_EN, HEAVY_LOAD -> CALIBRATION LOGIC (SystemVerilog SAR, d_cosim)
                 -> cal, t[5:0], DONE, hl (heavy_load read with CAL_EN at the first
                    clock edge that sees the synchronised EN)
                 COMP <- NAND(cr, cal)  (kit cell; cr from an unloaded copy of ML/MP)
```

## Results

Sign-off run of b3b7ab3 (`signoff run signoff/jindamp.toml` on a clone, 2026-12-26, 05:24
to 05:35 UTC: SIGNOFF PASS, 51 rows and 5 faults). Every figure is **extracted (whole
core)**: the core and its six blocks from Magic's capacitance extraction with the
parallel fingers joined, the kit's cells inside the core extracted with it. The kit
buffers that stand for the logic's outputs are their SPICE netlists. The loop bench
breaks the loop inside the extracted core (its copy with M5's gate brought out,
layout/split.py); the startup bench and the block rows take one extracted block alone.

| row | limit | typical | worst (corner) | bench |
|---|---|---|---|---|
| DC open-loop gain | >= 80 dB, every corner | 94.7 dB | 88.8 dB (slow_hot) | loop |
| Unity-gain bandwidth | >= 2 MHz, worst corner | 3.71 MHz | 2.41 MHz (slow_hot) | loop |
| Phase margin | >= 50 deg, every corner | 73.3 deg | 69.9 deg (fast_cold) | loop |
| Offset after calibration | within +-0.6 mV, 20 seeds a corner | 0.00 mV (mean) | -0.078 to 0.081 mV | whole |
| Offset before trim (reported) | - | -0.07 mV (seed 1) | -0.95 to 1.10 mV (80 seeds) | whole |
| Calibration time | <= 20 us, every corner and seed | 16.2 us | 16.2 us | whole |
| Supply current | <= 1 mA, typical | 0.603 mA | - | whole |
| Follower settling, 0.2 V step to 1% | <= 1 us, typical | 0.18 us | - | whole |
| Follower error after the step | within +-1 mV, every corner | 0.033 mV | -0.035 mV (fast_cold) | whole |
| Bias start-up, every branch within 2% | <= 2 us, every corner | 1.32 us | 1.60 us (slow_hot) | startup |
| Model against transistors (UGB) | <= 15%, every corner | 0.13% | 0.60% (slow_cold) | model |
| Input noise at 100 kHz (stretch) | <= 25 nV/rtHz | 17.8 nV/rtHz | 23.8 nV/rtHz (slow_hot) | noise |
| Offset drift after calibration (stretch) | <= 5 uV/C, 20 seeds, typical | - | 4.70 uV/C (seed 12) | drift |
| Loop at M5's gate (stretch) | >= 45 deg | 50.4 deg | 44.3 deg (fast_cold, signoff/pending) | loop |
| M2 saturated at a 0.2 V input (own row) | > 0 V, every corner | 0.105 V | 0.034 V (slow_hot) | dr2_range |
| Logic bench, reset test | 0 failures, 0 unknowns | 0 failures, 0 unknowns | - | logic |
| Stock flow: routing, slack at slow and fast | 0 violations, slack >= 0 | 0 violations | hold 0.127 ns (fast), setup 497.4 ns (slow) | flow |
| Heavy-load mode, 10 kOhm \|\| 1 nF (the project's own rows) | | | | |
| DC open-loop gain | >= 80 dB, every corner | 97.5 dB | 90.3 dB (slow_hot) | loop_hl |
| Unity-gain bandwidth | >= 0.2 MHz, worst corner | 0.58 MHz | 0.396 MHz (slow_hot) | loop_hl |
| Phase margin at OUT | >= 50 deg, every corner and 10 seeds | 63.6 deg | 54.5 deg (fast_cold, seed 6) | loop_hl |
| Loop at M5's gate: least gain where its phase lies beyond -180 deg | >= 10 dB, 10 seeds | - | 16.1 dB (fast_cold, seed 3) | loop_hl |
| Loop at M5's gate: gain margin | >= 10 dB, 10 seeds | - | 36.4 dB (slow_cold) | loop_hl |
| Offset after a calibration in the mode | within +-0.6 mV, 3 seeds a corner | - | -0.044 to 0.199 mV (slow_hot) | whole, hl = 1 |
| EN to done | <= 60 us | 57.2 us | 57.2 us | whole, hl = 1 |
| Supply current | <= 1 mA, typical | 0.578 mA | - | whole, hl = 1 |
| M2 saturated at a 0.2 V input | > 0 V, every corner | 0.086 V | 0.012 V (slow_hot) | dr2_range, hl = 1 |
| Bias settled after the switch to the mode's legs | <= 9 us (the first decision), every corner | 2.84 us | 3.50 us (slow_hot) | startup, hl = 1 |
| Pins strapped to a supply ramping in 10 us: mode taken, EN to done | hl high, <= 60 us | 56.5 us | 56.5 us | powerup |
| Pins strapped to a supply ramping in 10 us, heavy-load mode: offset after done | within +-0.6 mV, every corner | 0.114 mV | -0.063 to 0.114 mV | powerup |
| Comparator's half-LSB decision after a full-scale one | <= 6 us (8 periods a bit) | 4.23 us | 5.63 us (slow_cold) | dr1_comparator, hl = 1 |
| Reconnection from either rail, 0.2 V step: out within 1 mV 20 us after | <= 1 mV, slow_cold and fast_cold | - | 0.00004 mV | recon_hl |
| Model against transistors (UGB) | <= 15%, every corner | 0.07% | 0.17% (fast_cold) | model_hl |

The aim of 2.6 MHz at slow_hot on the whole extracted core (so that a reference 20% low
still keeps 2 MHz) within 0.7 mA at typical is not reached: 2.41 MHz at 0.603 mA
(signoff/pending). The extraction took none of it (2.40 MHz with only the first stage
and DAC extracted, 2.41 on the whole core); gm1 at slow_hot sets it.

Each drawn block also holds rows of its own in signoff/jindamp_core.toml, run on its
extracted netlist at the four corners (five mismatch seeds where matching decides):
the bias lines' currents and the mode's ratios, stage 1's gm1, the DAC's DNL, stage 2's
gm2 and sink, the output stage's current, gmL, Cm1 and S1, and the DFC block's gm4,
replica ratio, saturation margins and S2.

Every stability rule of a mode holds at every corner from 47 pF to 220 pF beside 10 kOhm
in the normal mode and from 47 pF to 1 nF in the heavy-load mode (datasheet, loop_cl
benches of `make datasheet` on b3b7ab3, extracted, whole core). A user who does
not know the load can therefore raise HEAVY_LOAD.

## Set-up

    make typ     # the whole amplifier at typical: every bench with its seeds, and its
                 # table of results (build/typ/spec/table.md)
    make test    # the test command: pytest, then `signoff run` whole on each
                 # configuration in signoff/

Both build what they need on a fresh clone: the logic's d_cosim library, the drawn
blocks' GDS and extracted netlists, and a Python virtual environment (build/venv, from requirements.txt) that
the Makefile puts first on PATH. `.ci/run` checks the system's tools, runs `make test`
and prints signoff/pending.

The project needs `signoff`, the machine's sign-off command. It runs the benches at the
corners and mismatch seeds of the locked limits (signoff/jindamp.limits.toml and
signoff/jindamp_core.limits.toml, equal copies of the locked files), checks the drawn
blocks (drc, lvs, pex), plants the faults and judges every row; only a last line of
SIGNOFF PASS from `signoff run` is signed off. Its drc runs the kit's whole KLayout deck
with the recommended rules on every drawn block. That deck holds the two kit rules that
matter most for this IP, LU.b (every part of an N+ area outside a well within 20 um of a
substrate tie) and the space beside a wide line (M1.e, M1.f, Mn.e, Mn.f, TM2.bR), so the
project keeps no script of its own for them. The project's own open items stand in
signoff/pending, which CI prints.

Other tools, all on this machine: ngspice 45 with XSPICE d_cosim and vlnggen, Verilator
5, Icarus Verilog 13, Magic 8.3 with the kit's device generators, the kit's stock
OpenROAD flow ($FLOW_HOME, default /opt/orfs/flow) with Yosys and OpenROAD, the IHP
SG13G2 kit under $PDK_ROOT, and $PYTHON_EXE's klayout module for the layout pictures.

| target | what it does |
|---|---|
| venv | build/venv from requirements.txt (made again when that file changes) |
| cosim | the calibration logic as a d_cosim library (Verilator, through ngspice's vlnggen) |
| layout | the drawn blocks' GDS in build/layout/, from layout/*.tcl (Magic), with EXTBlock over each rppd (layout/extblock.py); then the core (layout/jindamp_core.tcl) and its LEF, build/layout/jindamp_core.lef |
| lvs | drc and lvs of the drawn blocks (`signoff run signoff/jindamp_core.toml --only drc,lvs`) |
| pex | the extracted netlists that every bench simulates, build/pex/CELL.spice for the six blocks and the core: Magic's capacitance extraction (layout/pex.tcl) with the parallel fingers joined (layout/merge.py); and the loop bench's copy of the core with M5's gate brought out, build/pex/jindamp_core_split.spice (layout/split.py) |
| typ, corner, mc | every bench at typical with its seeds; at the four corners without mismatch; the whole bench over 20 seeds at typical |
| sweeps | the crossings (sweeps/crossings.toml) and the heavy-load mode's whole bench over 10 seeds a corner; results kept in build/sweeps/ when a row fails, and recorded in doc/crossings.md |
| model | the model's command benches (both modes) at the four corners (build/model/spec) |
| logic | the logic's self-checking bench and reset test in Icarus (build/logic), then the stock OpenROAD flow (build/flow) |
| datasheet | the datasheet's own benches at the four corners in both modes, then doc/datasheet.md and doc/datasheet_*.png from that run and the last sign-off run (build/signoff/jindamp) |
| layout-png | the layout pictures in doc/ |

## Folders

| folder | what is in it |
|---|---|
| circuits/ | one SPICE subcircuit a block; circuits/jindamp_core.sp is the level above them (the drawn core's instance list); circuits/jindamp_trimdac.sp is typed out by circuits/jindamp_trimdac.py |
| rtl/ | the calibration logic (jindamp_cal.sv), its d_cosim wrapper, its bench and reset test (rtl/tb/) |
| layout/ | one Magic Tcl script a drawn block (jindamp_bias, _stage1, _trimdac, _stage2, _out, _dfc) and one for the core (jindamp_core, with its LEF), the EXTBlock step, the extraction, finger-merging and loop-break scripts, and the picture script |
| benches/ | plain ngspice decks (each opens with what it does), their post scripts, the whole circuit (jindamp.inc), the design review's tests (review/) and the datasheet's benches (datasheet/) |
| meas/ | the measurement code: raw files, the Tian loop gain and its margins, the whole-bench reader, printed figures |
| model/ | the follower's model: node equations, parameters from block simulations, offset search, noise |
| flow/ | the logic through the kit's stock OpenROAD flow |
| signoff/ | the sign-off configurations, the locked limits' copies and signoff/pending |
| sweeps/ | configurations of the crossings and of the datasheet's benches |
| tests/ | pytest: the measurement code, the logic, the model and the datasheet on known answers (tests/cases/), and the planted faults (tests/faults/) |
| doc/ | the datasheet, the review table (design_review.rst), the crossings' table, the notes on design failures (notes/) and the pictures |

## CI time

`.ci/run` on a clean clone of cdedb2b with 8 cores, env -i, PDK_ROOT=/opt/pdk and an
empty HOME took 17 min 27 s of wall time and 78 core-minutes of CPU (user 4603 s plus
sys 85 s, from `/usr/bin/time -v`; 2026-12-26, 13:14 to 13:31 UTC, rc 0, SIGNOFF PASS on
both configurations): pytest 191 s, the rows of signoff/jindamp.toml 520 s, its five
faults 244 s and signoff/jindamp_core.toml about 40 s. On 2 cores that CPU time is about
39 minutes of the 120 allowed. The run of 071a454 an hour earlier, the same circuits,
took 18 min 44 s and 83 core-minutes. The same circuits on dc6bb70 had taken 14 min 24 s and
65 core-minutes in the morning; the whole and powerup benches of 7f0fad7 (dc6bb70's
circuits) and of 071a454, run side by side afterwards at typical with their seeds, took
749 s and 733 s of CPU, so the change did not add the rise. With the six blocks extracted but
the core not yet drawn (c33f0f6) it took 12 min 31 s and 56 core-minutes; with only the
first stage and DAC extracted (1917930), 26 min 54 s and 141 core-minutes.

Most of it is the whole bench: 84 runs of 28 us in the normal mode (20 seeds at each
corner) and 12 of 88 us in the heavy-load mode (3 seeds at each corner). Before the
benches moved onto the extracted core, one whole run at each corner was timed: 14 to 16 s
in the normal mode and 37 to 42 s in the heavy-load mode, four at a time on 8 cores
(17 to 19 s and 37 to 42 s on the six blocks alone; about 40 s and 112 s before them). The cut comes from the extraction: Magic writes every
finger as an instance, and `make pex` joins the parallel fingers (layout/merge.py), so the
six blocks come to 150 device instances where Magic wrote 716
(doc/notes/pex_fingers_merged.md). Earlier cuts: xtrtol=7 (ngspice had cut trtol to 1 in
every deck with XSPICE devices), the drift bench's bisection and a 10 ns largest step in
the heavy-load comparator bench (doc/notes/ci_time_whole_bench.md).
