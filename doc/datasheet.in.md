# jindamp: three-stage CMOS operational amplifier with self-trimmed offset, IHP SG13G2

## Features

- Unity-gain follower for 10 kOhm in parallel with 100 pF; phase margin @NORMAL_PM@ deg or
  more from @NORMAL_RANGE@
- Heavy-load mode (HEAVY_LOAD high) for @HEAVY_RANGE@: the input pair's tail at about
  1/9 of its current, @HLUGB@ MHz or more into 1 nF, trimmed in the mode
- Unity-gain bandwidth 2.4 MHz or more over process, 1.08 to 1.32 V and -40 to 125 C
- Offset trimmed at every enable: a 6-bit current DAC set by an on-chip successive-
  approximation search, about 0.13 mV a step at 27 C; 17 clock periods from EN to DONE
- Damping-factor-control (DFCFC) frequency compensation: 11.7 pF and 8 pF of MIM capacitance
- 0.6 mA from a 1.2 V supply; every branch off with EN low, OUT left to its load
- sg13_lv MOS, cap_cmim and rppd only; the input stage and the trim DAC drawn in
  common centroid

## Description

jindamp is an operational amplifier IP for the analog pins of a microcontroller. Three
gain stages (a PMOS input pair into a self-cascode NMOS load, a non-inverting second
stage, an NMOS common-source output stage against a 0.5 mA PMOS source) are compensated
by a nested Miller capacitor Cm1 and a damping-factor-control branch (a replica of the
output stage at 1/100 with Cm2 and Rx) that damps the inner pole pair. When EN rises, a
small synchronous block (SystemVerilog, kit standard cells) runs the amplifier open loop
as a comparator and searches the code of a 6-bit current DAC in the first stage's load,
MSB first; it then closes the loop and raises DONE. The amplifier's input offset after
calibration is a fraction of one DAC step.

A load beyond the normal mode's range needs the heavy-load mode. The logic reads
HEAVY_LOAD with a flop at the same CLK edge where it reads CAL_EN, which is the first
rising edge at which its two-flop synchroniser shows EN high (two to three clock periods
after EN rises). The bias starts every enable in the normal mode and switches to the
mode's currents at that edge. A change of HEAVY_LOAD after that edge waits for the next
enable. In the mode the bias block runs the input pair's tail at about 1/9 of its
current, which lowers gm1 and with it the unity-gain frequency, so that the output pole
of a 1 nF load stays above it.
The trim DAC and its start-up detector run at about 1/3, which keeps the trim range wide
enough for the mode's larger raw offset, and the second stage's sink at about 0.45, which
keeps the input range down to 0.2 V. The output stage and the DFC block are unchanged.
The search then runs at these currents, with eight clock periods a bit, since a code
found at full current would not hold at the lower ones.

## Block diagram

```
                                +---- S1 ---- Cm1 11.7 pF -------------------------------+
                                |     (in cal: S1 open, Cm1's freed plate tied to v1)     |
 INP --Sp--+------------------+ |                                                         |
           |  STAGE 1         | | v1   STAGE 2                 v2  STAGE 3                 |
 INN --Sn--+-> PMOS pair M1/M2+-+----> NMOS CS M5 -> PMOS ----+---> NMOS CS ML ----------+--> OUT
      (Ss ties M1's gate to INP)      mirror M6/M7 (1:2)       |    PMOS source MP 0.5 mA |
           self-cascode NMOS load     (non-inverting, +gm2)    |    (inverting, -gmL)     |
                 ^ d1       ^ v1                               +-- S2 -- Cm2 8 pF -- X <- DFC: M9 (gate v2),
                 |          |                                                           M10, Rx to xb
     TRIM DAC: 64 units of 20 nA, bit k = 2^k units steered to v1 (1) or d1 (0);
               a half-LSB unit into d1 only during the search
 IBIAS (5 uA) -> BIAS -> every gate line;  EN low: every branch off
                 hl (a flop in the logic): tail 1/8, DAC line 1/3, stage 2 0.45
 CLK, EN, CAL_EN, HEAVY_LOAD -> CALIBRATION LOGIC (successive approximation)
                 -> cal, TRIM[5:0], DONE, hl
                 COMP <- NAND(cr, cal), cr from an unloaded copy of the output stage
```

## Pin description

| pin | type | direction | level or range | function |
|---|---|---|---|---|
| VDD | supply | - | 1.08 to 1.32 V | supply |
| VSS | ground | - | 0 V | ground and substrate |
| INP | analog | in | 0.2 to 0.4 V | non-inverting input |
| INN | analog | in | 0.2 to 0.4 V | inverting input (tied to OUT in the follower) |
| OUT | analog | out | 0.2 to 0.4 V in the follower | output |
| IBIAS | analog | in | 5 uA into the pin | bias reference from the microcontroller |
| EN | digital | in | VSS / VDD | enable; raise it once VDD is within 1.08 to 1.32 V and IBIAS flows, since the search does not wait for the supply; low: every bias branch off, the logic reset (code 100000, DONE low) |
| CLK | digital | in | 1 MHz, VSS / VDD | calibration clock; without it DONE never rises |
| CAL_EN | digital | in | VSS / VDD | read at the first CLK rising edge at which the synchroniser shows EN high; high: calibrate, low: keep mid-scale 100000 |
| HEAVY_LOAD | digital | in | VSS / VDD | read at the same CLK edge as CAL_EN; high: the heavy-load mode until EN falls, and a later change waits for the next enable |
| DONE | digital | out | VSS / VDD | high once the amplifier is trimmed and compensated again |
| TRIM[5:0] | digital | out | VSS / VDD | the trim code, for observation |

## Operating conditions

| parameter | mode | min | typ | max | unit |
|---|---|---|---|---|---|
| Supply voltage VDD | both | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | both | -40 | 27 | 125 | C |
| Input common mode (follower) | both | 0.2 | 0.3 | 0.4 | V |
| Load resistance, to 0.3 V | both | 10 | | | kOhm |
| Load capacitance (with 10 kOhm) | normal (HEAVY_LOAD low) | @NORMAL_CL_MIN@ | @NORMAL_CL_TYP@ | @NORMAL_CL_MAX@ | pF |
| Load capacitance (with 10 kOhm) | heavy-load (HEAVY_LOAD high) | @HEAVY_CL_MIN@ | @HEAVY_CL_TYP@ | @HEAVY_CL_MAX@ | pF |
| Bias current into IBIAS | both | | 5 | | uA |
| Calibration clock CLK | both | | 1 | | MHz |

The calibration clock's allowed range in each mode is in the table below. Its low end
keeps EN to DONE within the specified time (20 us in the normal mode, 60 us in the
heavy-load mode). Its high end is the whole bench's clock, at which every seed of the
sign-off run meets the offset row at DONE; a bit's periods there outlast the
comparator's half-LSB decision after a full-scale one. At a faster clock DONE can rise
before OUT is within 0.1 mV of its final value. At 2.1 MHz in the normal mode the offset
read at DONE reached -0.42 mV, and -0.06 mV a microsecond later. At 1.41 MHz in the
heavy-load mode it reached -0.37 mV, and -0.22 mV a microsecond later, in a seed that
also ended one code from its code at 1 MHz (whole bench with tclk at 0.476 and 0.709 us,
slow_hot, seeds 1 to 3, `signoff sim` on c6812fc, extracted, whole core). HEAVY_LOAD
must be steady at the CLK edge where the logic reads it.

## Electrical characteristics

Each figure is the least, typical-corner and greatest value over the four corners
typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 125 C)
and fast_cold (ff, 1.32 V, -40 C), with the passives following the transistors; where
the conditions name seeds, over the kit's mismatch draws at every corner too (typ: the
mean of the typical corner's seeds). Source: **ext.** = a transistor-level bench in
ngspice on the extracted core (whole core: the drawn core and its six blocks from
Magic's capacitance extraction, the kit's cells inside it with it); **model** = the Python
model (model/), its parameters from block simulations at the same corner; **RTL** = the
logic's bench in Icarus; **flow** = the kit's stock OpenROAD flow. Runs: **sign-off** =
@SIGNOFF@; **datasheet** = @DATASHEET@.

@TABLE@

Not run for this table: mismatch seeds in the datasheet run's benches (corners only);
periodic or transient noise (ngspice has none: the noise figures are .noise estimates of
the follower with the logic idle); the crossings of the ranges beyond the four corners,
which doc/crossings.md reports for the rows of the specification.

## Capacitive load

The follower drives 10 kOhm in parallel with each of six loads from 47 pF to 2.2 nF, at
the four corners and in both modes (datasheet runs, benches loop_cl and loop_cl_hl,
extracted, whole core). Two Tian probes read the loop gain. One breaks the
follower's loop at OUT, the other breaks the loop at M5's gate, which opens Cm1's loop
around the second and output stages as well. In the heavy-load mode the loop broken at M5's gate is
conditionally stable by design. Its phase passes beyond -180 deg below its unity-gain
frequency and comes back, and the loop is stable as long as its gain stays well above
unity there and well below unity where the phase passes -180 deg again above the
unity-gain frequency. The mode's large-signal rows in the table above (the reconnection
with OUT at either rail, the 0.2 V step) show no ringing.

A load lies in a mode's range when every rule of the mode holds at every corner, and the
range is the unbroken run of such loads around the mode's typical load (operating
conditions). Each limit is the one that the sign-off row sets at the typical load:

@LOADRULES@

Each figure below is the least, typical-corner and greatest value over the four corners:

@LOADTABLE@

@LOADRANGES@

Phase margin at OUT in both modes, and the heavy-load mode's figures of the loop broken
at M5's gate, against the load (datasheet runs, extracted, whole core):

![phase margin against load](datasheet_pm_load.png)

## Typical performance curves

Loop gain at the four corners (sign-off run; the dotted line: the model's unity-gain
frequency at typical):

![loop gain](datasheet_loop_gain.png)

The follower's 0.2 V step and 10 mV step at the typical corner (datasheet run):

![steps](datasheet_step.png)

Offset before and after calibration: the transistor seeds of the sign-off run, and the
model's long record at each corner:

![offset](datasheet_offset.png)

Input noise density at the four corners (datasheet run, .noise estimate); the dashed
line is the specification's 25 nV/rtHz at 100 kHz:

![noise](datasheet_noise.png)

The heavy-load mode's 0.2 V step into 10 kOhm || 1 nF at the four corners (datasheet
run, heavy-load; code at mid-scale, not calibrated, so each level carries its corner's
offset):

![heavy-load step](datasheet_step_heavy.png)

The calibration sequence at enable: OUT, the trim code and EN, cal and DONE against time
(sign-off run, whole bench, extracted, whole core, typical corner, mismatch
seed 1). The code is read just after each CLK rising edge, once the flops' outputs have
settled, and held to the next edge. Where several bits change a few picoseconds apart,
the raw traces pass through codes that the logic never holds:

![calibration](datasheet_calibration.png)

## Calibration sequence

EN rises; two CLK edges synchronise it. cal rises: the amplifier runs open loop as a
comparator (Cm1 and Cm2 lifted, INN disconnected, M1's gate tied to INP), and the
half-LSB unit is on. Each bit, MSB first, is set on trial and decided two periods later
from COMP = NAND(cr, cal), cr being an unloaded copy of the output stage: kept while COMP = 0 (the correction still short), cleared on
COMP = 1. After bit 0, cal falls (loop closed, half unit off) and DONE rises two periods
later: 17 periods from EN to DONE (5 with CAL_EN low). Hold INP at the operating common
mode while cal is high; the offset after calibration then lies within half a step of
zero, plus the comparator's difference from the follower (about 0.1 mV).

EN must rise once VDD is within 1.08 to 1.32 V and IBIAS flows: the search starts two to
three CLK periods after EN whatever the supply, and its code holds until EN falls. EN,
CAL_EN and HEAVY_LOAD strapped to VDD are shown only with a supply ramping from 0 in
10 us, in the heavy-load mode (powerup, every corner, sign-off run). With slower ramps the
strap fails the offset row: at slow_cold the offset after DONE reached 1.39 mV with a
20 us ramp in the normal mode and 4.25 mV with a 100 us ramp in the heavy-load mode
(powerup with tramp, hlpin and cl set, without mismatch and seeds 1 and 2, `signoff sim`
on c6812fc, extracted, whole core).

In the heavy-load mode the sequence is the same at other lengths: the first bit waits
one period more for the DAC line to start, each bit takes eight periods and DONE rises
six periods after cal falls, 58 periods from EN to DONE at most (9 with CAL_EN low).

## Layout

The core is 326.9 x 155.7 um (0.051 mm2) on Metal1 to TopMetal1 (make layout,
layout/jindamp_core.tcl; signoff run signoff/jindamp_core.toml passes drc, lvs and the
LEF abstract, build/layout/jindamp_core.lef). The calibration logic is placed apart from
it (the stock flow). The core's pins are on its south and west edges; the positions below
are from its lower-left corner.

| pin | layer | edge | position |
|---|---|---|---|
| vdd | Metal4, 3 um strap | south | y = 0 to 3 um, the whole width |
| vss | Metal5, 3 um strap | south | y = 4.5 to 7.5 um, the whole width |
| inp, inn | Metal3, 0.3 um | south | x = 80.6, 79.6 um |
| out | Metal3, 3 um | south | x = 210.2 to 213.2 um |
| comp (to the logic) | Metal3, 0.3 um | south | x = 232.1 um |
| ibias | Metal5, 0.3 um | west | y = 73.7 um |
| hl, en (from the logic) | Metal5, 0.3 um | west | y = 111.7, 115.0 um |
| cal (from the logic) | Metal3, 0.2 um | west | y = 68.7 um |
| t5 to t0 (from the logic) | Metal3, 0.2 um | west | y = 65.7 to 68.2 um, 0.5 um apart |

![core](layout_jindamp_core.png)

| block | size |
|---|---|
| bias (mirrors, the mode's legs, the DAC line's start-up) | 56.4 x 64.4 um |
| first stage (input pair, mirror, switches) | 55.6 x 31.4 um |
| trim DAC (64 units, 32-unit reference, half unit, switches) | 71.2 x 68.3 um |
| second stage | 39.4 x 16.3 um |
| output stage with Cm1 (11.7 pF) and S1 | 94.4 x 124.9 um |
| DFC block with Cm2 (8 pF), Rx and S2 | 92.9 x 79.4 um |

The DFC block abuts the output stage, so that its replicas M9 and M10 sit beside the
ends of ML's and MP's rows in the same orientation.

![bias](layout_jindamp_bias.png)
![first stage](layout_jindamp_stage1.png)
![trim DAC](layout_jindamp_trimdac.png)
![second stage](layout_jindamp_stage2.png)
![output stage](layout_jindamp_out.png)
![DFC block](layout_jindamp_dfc.png)
