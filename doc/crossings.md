# jindamp: the corners' crossings

The four sign-off corners pair slow transistors with low supply and fast with high, and
the passives with the transistors. The specification's ranges also allow the crossings
below; each block's shortest bench runs once at each, outside CI (`make sweeps`).

Run: `make sweeps` on b3b7ab3, 2026-12-26 (05:38 UTC; `signoff sim sweeps/crossings.toml
loop startup noise trimdac stage1 dr1_comparator dr2_range dr4_polarity whole --corner
fast_hot_low,slow_cold_high,slow_cold_bcs,fast_hot_wcs --samples 0`), without mismatch.
Every figure is extracted (whole core): the drawn core and its six blocks from Magic's
capacitance extraction; stage1 and trimdac take their block alone, and dr2_range reads
the drawn devices' margins from bench copies held at their extracted nodes' voltages.
Results in build/sweeps/crossings.

| crossing | process | vdd | temp | res, cap |
|---|---|---|---|---|
| fast_hot_low | ff | 1.08 V | 125 C | bcs |
| slow_cold_high | ss | 1.32 V | -40 C | wcs |
| slow_cold_bcs | ss | 1.08 V | -40 C | bcs (passives against transistors) |
| fast_hot_wcs | ff | 1.32 V | 125 C | wcs (passives against transistors) |

| block, bench | figure | limit | fast_hot_low | slow_cold_high | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| loop (the extracted core) | DC gain, dB | >= 80 | 86.3 | 98.7 | 96.5 | 87.0 |
| | unity-gain bandwidth, MHz | >= 2 | 3.14 | 4.25 | 4.80 | 2.69 |
| | phase margin, deg | >= 50 | 71.0 | 74.5 | 72.6 | 73.9 |
| | inner loop margin (own stretch), deg | >= 45 | 52.9 | 48.0 | 45.3 | 56.4 |
| | gain margin, dB | - | 14.8 | 14.5 | 13.6 | 16.2 |
| whole (the amplifier with its logic) | offset after calibration, mV | +-0.6 | 0.017 | -0.013 | -0.006 | 0.055 |
| | calibration time, us | <= 20 | 16.2 | 16.2 | 16.2 | 16.2 |
| | supply current, mA | <= 1 | 0.604 | 0.611 | 0.539 | 0.656 |
| | settling of the 0.2 V step to 1 %, us | <= 1 | 0.18 | 0.18 | 0.16 | 0.22 |
| | follower error after the step, mV | +-1 | 0.029 | -0.003 | 0.005 | 0.082 |
| startup (bias) | every branch within 2 %, us | <= 2 | 1.18 | 1.50 | 1.56 | 1.21 |
| | heavy-load mode, after the switch to its legs, us | <= 9 | 2.75 | 2.99 | 3.02 | 2.72 |
| noise | input noise at 100 kHz, nV/rtHz | <= 25 (stretch) | 22.6 | 14.5 | 15.2 | 22.1 |
| stage1 | gm1, uS | >= 163 | 200 | 319 | 312 | 203 |
| trimdac | LSB, mV at gm1 = 200 uS | - | 0.202 | 0.201 | 0.200 | 0.202 |
| dr1_comparator (the core in calibration) | decision after a full-scale one, rise / fall, us | <= 1.5 | 0.53 / 0.50 | 0.78 / 0.79 | 0.88 / 0.87 | 0.49 / 0.49 |
| dr4_polarity | comp at code 111111 / 000000, V | vdd / 0 | 1.08 / 0.00 | 1.32 / 0.00 | 1.08 / 0.00 | 1.32 / 0.00 |
| dr2_range | follower error at 0.2 / 0.4 V, mV | - | -0.27 / -0.19 | -0.11 / -0.09 | 0.003 / 0.005 | -0.54 / -0.35 |
| | saturation margin of ML at a 0.2 V output, V | > 0 | 0.019 | 0.076 | 0.079 | 0.017 |
| | saturation margin of M2 at a 0.2 V input, V | > 0 | 0.024 | 0.150 | 0.144 | 0.029 |
| | the same in the heavy-load mode, V | > 0 | -0.0010 | 0.133 | 0.131 | 0.0003 |
| | heavy-load mode: error flat to 1 mV from, V | - | 0.181 | 0.047 | 0.050 | 0.179 |

Every row of the sign-off corners holds at every crossing but one: in the heavy-load mode
M2 is 1.0 mV short of saturation at a 0.2 V input at fast_hot_low (0.3 mV to spare at
fast_hot_wcs). The follower's error there stays within 0.52 mV of its value at 0.3 V
down to 0.2 V (flat to 1 mV from 0.181 V), so the step's lower level still follows. A
further cut of stage 2's current in the mode would cost the phase margin at 1 nF, which
is 54.5 deg in the worst of the 40 mismatch seeds at fast_cold
(doc/notes/heavy_load_input_range.md). The miss is listed in signoff/pending.

ML's and M2's margins in the normal mode are thinnest at the fast, hot crossings (17 to
29 mV) as at slow_hot (32 to 34 mV); the follower error at 0.2 V stays within 0.6 mV there.

## Heavy-load mode, 10 seeds a corner

`make sweeps` also runs the whole bench in the heavy-load mode (hl = 1, 10 kOhm ||
1 nF) over 10 mismatch seeds at each of the four sign-off corners, where CI runs 3.
Run: `signoff sim signoff/jindamp.toml whole --corner typical,slow_cold,slow_hot,fast_cold
--samples 10 --at hl=1 --at cl=1n` (`make sweeps`), 2026-12-26, 05:38 to 05:43 UTC, on
b3b7ab3 (extracted, whole core), results in build/sweeps/heavy_load. Each corner's
figures cover its ten seeds.

| corner | offset before trim, mV | after calibration, mV | 1 us later, mV | error after the step, mV | EN to done, us |
|---|---|---|---|---|---|
| typical | -0.897 to 1.893 | -0.144 to 0.151 | -0.144 to 0.151 | -0.173 to 0.138 | 57.2 |
| slow_cold | -0.805 to 1.684 | -0.029 to 0.087 | -0.032 to 0.088 | -0.056 to 0.071 | 57.2 |
| slow_hot | -0.201 to 2.623 | -0.167 to 0.199 | -0.169 to 0.176 | -0.214 to 0.134 | 57.2 |
| fast_cold | -1.076 to 1.645 | -0.136 to 0.109 | -0.136 to 0.109 | -0.143 to 0.089 | 57.2 |

Every one of the 44 runs (the ten seeds and the run without mismatch at each corner) ran
to its end with the sign-off options and holds the mode's rows. Before stage 2 was held
off while EN is low, the run without mismatch at slow_cold stopped on "timestep too
small" at 10.5 us, just after EN's second rise (doc/notes/stage2_floating_when_disabled.md).
