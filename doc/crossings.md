# jindamp: the corners' crossings

The four sign-off corners pair slow transistors with low supply and fast with high, and
the passives with the transistors. The specification's ranges also allow the crossings
below; each block's shortest bench runs once at each, outside CI (`make sweeps`).

Run: `make sweeps` on 1265f04, 2026-12-26 (01:15 to 01:17 UTC; `signoff sim sweeps/crossings.toml
loop startup noise trimdac stage1 dr1_comparator dr4_polarity whole --corner
fast_hot_low,slow_cold_high,slow_cold_bcs,fast_hot_wcs --samples 0`), and dr2_range the
same way on the same circuits, without mismatch. The first stage and the trim DAC are
extracted (Magic, capacitance only), the other blocks schematic with estimated wire
loads; dr2_range reads the drawn devices' margins from bench copies held at their
extracted nodes' voltages. Results in build/sweeps/crossings and build/sweeps/crossings_dr2.

| crossing | process | vdd | temp | res, cap |
|---|---|---|---|---|
| fast_hot_low | ff | 1.08 V | 125 C | bcs |
| slow_cold_high | ss | 1.32 V | -40 C | wcs |
| slow_cold_bcs | ss | 1.08 V | -40 C | bcs (passives against transistors) |
| fast_hot_wcs | ff | 1.32 V | 125 C | wcs (passives against transistors) |

| block, bench | figure | limit | fast_hot_low | slow_cold_high | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| loop (stages 2, 3, DFC) | DC gain, dB | >= 80 | 86.3 | 98.7 | 96.5 | 87.0 |
| | unity-gain bandwidth, MHz | >= 2 | 3.13 | 4.23 | 4.77 | 2.68 |
| | phase margin, deg | >= 50 | 71.4 | 74.8 | 73.0 | 74.2 |
| | inner loop margin (own stretch), deg | >= 45 | 57.8 | 54.1 | 51.3 | 61.1 |
| | gain margin, dB | - | 16.2 | 16.1 | 15.4 | 17.5 |
| whole (the amplifier with its logic) | offset after calibration, mV | +-0.6 | 0.016 | -0.013 | -0.006 | 0.054 |
| | calibration time, us | <= 20 | 16.2 | 16.2 | 16.2 | 16.2 |
| | supply current, mA | <= 1 | 0.594 | 0.600 | 0.531 | 0.644 |
| | settling of the 0.2 V step to 1 %, us | <= 1 | 0.18 | 0.18 | 0.16 | 0.22 |
| | follower error after the step, mV | +-1 | 0.029 | -0.003 | 0.005 | 0.082 |
| startup (bias) | every branch within 2 %, us | <= 2 | 1.44 | 1.53 | 1.58 | 1.42 |
| | heavy-load mode, after the switch to its legs, us | <= 9 | 2.72 | 2.93 | 2.95 | 2.69 |
| noise | input noise at 100 kHz, nV/rtHz | <= 25 (stretch) | 22.6 | 14.5 | 15.2 | 22.1 |
| stage1 | gm1, uS | >= 162 | 200 | 319 | 312 | 203 |
| trimdac | LSB, mV at gm1 = 200 uS | - | 0.202 | 0.201 | 0.200 | 0.202 |
| dr1_comparator (stage 1, DAC, core in calibration) | decision after a full-scale one, rise / fall, us | <= 1.5 | 0.49 / 0.52 | 0.67 / 0.76 | 0.76 / 0.83 | 0.46 / 0.53 |
| dr4_polarity | comp at code 111111 / 000000, V | vdd / 0 | 1.08 / 0.00 | 1.32 / 0.00 | 1.08 / 0.00 | 1.32 / 0.00 |
| dr2_range | follower error at 0.2 / 0.4 V, mV | - | -0.27 / -0.18 | -0.11 / -0.09 | 0.003 / 0.005 | -0.54 / -0.35 |
| | saturation margin of ML at a 0.2 V output, V | > 0 | 0.019 | 0.076 | 0.079 | 0.017 |
| | saturation margin of M2 at a 0.2 V input, V | > 0 | 0.024 | 0.150 | 0.144 | 0.029 |
| | the same in the heavy-load mode, V | > 0 | -0.0010 | 0.133 | 0.131 | 0.0003 |
| | heavy-load mode: error flat to 1 mV from, V | - | 0.181 | 0.047 | 0.050 | 0.179 |

Every row of the sign-off corners holds at every crossing but one: in the heavy-load mode
M2 is 1.0 mV short of saturation at a 0.2 V input at fast_hot_low (0.3 mV to spare at
fast_hot_wcs). The follower's error there stays within 0.52 mV of its value at 0.3 V
down to 0.2 V (flat to 1 mV from 0.181 V), so the step's lower level still follows. A
further cut of stage 2's current in the mode would cost the phase margin at 1 nF, which
is 51.6 deg in the worst of the 40 mismatch seeds at fast_cold
(doc/notes/heavy_load_input_range.md). The miss is listed in signoff/pending.

ML's and M2's margins in the normal mode are thinnest at the fast, hot crossings (17 to
29 mV) as at slow_hot (32 to 34 mV); the follower error at 0.2 V stays within 0.6 mV there.

## Heavy-load mode, 10 seeds a corner

`make sweeps` also runs the whole bench in the heavy-load mode (hl = 1, 10 kOhm ||
1 nF) over 10 mismatch seeds at each of the four sign-off corners, where CI runs 3.
Run: `signoff sim signoff/jindamp.toml whole --corner typical,slow_cold,slow_hot,fast_cold
--samples 10 --at hl=1 --at cl=1n` (`make sweeps`), 2026-12-26, 01:17 to 01:36 UTC, on
1265f04 (the first stage and the DAC extracted, the other blocks schematic), results in
build/sweeps/heavy_load. Each corner's figures cover its ten seeds and the run without
mismatch.

| corner | offset before trim, mV | after calibration, mV | 1 us later, mV | error after the step, mV | EN to done, us |
|---|---|---|---|---|---|
| typical | -1.100 to 0.886 | -0.112 to 0.115 | -0.112 to 0.114 | -0.129 to 0.094 | 57.2 |
| slow_cold | -1.051 to 0.799 | -0.073 to 0.075 | -0.074 to 0.076 | -0.098 to 0.073 | 57.2 |
| slow_hot | -0.364 to 1.594 | -0.147 to 0.188 | -0.144 to 0.186 | -0.199 to 0.129 | 57.2 |
| fast_cold | -1.311 to 0.663 | -0.112 to 0.129 | -0.112 to 0.128 | -0.130 to 0.118 | 57.2 |

Every one of the 44 runs ran to its end with the sign-off options and holds the mode's
rows. Each found its first operating point by gmin stepping, without ngspice's transient
fallback. Before stage 2 was held off while EN is low, the run without mismatch at
slow_cold stopped on "timestep too small" at 10.5 us, just after EN's second rise
(doc/notes/stage2_floating_when_disabled.md).
