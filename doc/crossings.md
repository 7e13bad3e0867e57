# jindamp: the corners' crossings

The four sign-off corners pair slow transistors with low supply and fast with high, and
the passives with the transistors. The specification's ranges also allow the crossings
below; each block's shortest bench ran once at each, outside CI, before the first stage
and the trim DAC were drawn.

Run: `signoff sim sweeps/crossings.toml loop startup noise trimdac dr1_comparator
dr2_range dr4_polarity whole --corner fast_hot_low,slow_cold_high,slow_cold_bcs,fast_hot_wcs
--samples 0`, 2026-12-25, on the schematic (every block hand-written SPICE with
estimated wire loads, no mismatch): the circuits after the input pair was enlarged for
noise and before the first stage and the DAC were split into the instances that the
layout draws (the same circuit, device for device in total). `make sweeps` runs these
crossings again on the drawn blocks' extracted netlists (without dr2_range, whose device
probes need the schematic) and keeps its results when a row fails.

| crossing | process | vdd | temp | res, cap |
|---|---|---|---|---|
| fast_hot_low | ff | 1.08 V | 125 C | bcs |
| slow_cold_high | ss | 1.32 V | -40 C | wcs |
| slow_cold_bcs | ss | 1.08 V | -40 C | bcs (passives against transistors) |
| fast_hot_wcs | ff | 1.32 V | 125 C | wcs (passives against transistors) |

| block, bench | figure | limit | fast_hot_low | slow_cold_high | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| loop (stages 2, 3, DFC) | DC gain, dB | >= 80 | 87.9 | 100.5 | 98.6 | 88.4 |
| | unity-gain bandwidth, MHz | >= 2 | 3.16 | 4.26 | 4.80 | 2.70 |
| | phase margin, deg | >= 50 | 71.8 | 75.0 | 73.6 | 74.5 |
| | inner loop margin (own stretch), deg | >= 45 | 50.8 | 45.6 | 42.5 | 54.1 |
| | gain margin, dB | - | 14.4 | 14.1 | 13.2 | 15.7 |
| whole (the amplifier with its logic) | offset after calibration, mV | +-0.6 | 0.033 | -0.011 | -0.011 | 0.085 |
| | calibration time, us | <= 20 | 16.2 | 16.2 | 16.2 | 16.2 |
| | supply current, mA | <= 1 | 0.594 | 0.600 | 0.531 | 0.644 |
| | settling of the 0.2 V step to 1 %, us | <= 1 | 0.19 | 0.18 | 0.16 | 0.23 |
| | follower error after the step, mV | +-1 | 0.045 | -0.001 | 0.001 | 0.109 |
| startup (bias) | every branch within 2 %, us | <= 2 | 1.34 | 1.49 | 1.54 | 1.34 |
| noise | input noise at 100 kHz, nV/rtHz | <= 25 (stretch) | 22.4 | 14.5 | 15.2 | 21.8 |
| trimdac | LSB, mV at gm1 = 200 uS | - | 0.202 | 0.201 | 0.200 | 0.202 |
| dr1_comparator (stage 1, DAC, core in calibration) | decision after a full-scale one, rise / fall, us | <= 1.5 | 0.44 / 0.44 | 0.59 / 0.70 | 0.64 / 0.72 | 0.42 / 0.47 |
| dr4_polarity | comp at code 111111 / 000000, V | vdd / 0 | 1.08 / 0.00 | 1.32 / 0.00 | 1.08 / 0.00 | 1.32 / 0.00 |
| dr2_range | follower error at 0.2 / 0.4 V, mV | - | -0.24 / -0.17 | -0.11 / -0.09 | -0.004 / 0.000 | -0.50 / -0.32 |
| | saturation margin of ML at a 0.2 V output, V | > 0 | 0.019 | 0.076 | 0.079 | 0.017 |
| | saturation margin of M2 at a 0.2 V input, V | > 0 | 0.023 | 0.149 | 0.144 | 0.028 |

Every row holds at every crossing. Nothing stopped working, and no block was mended.
Two margins are thin at the fast, hot crossings: ML's and M2's saturation margins at the
follower step's lower level, 0.2 V (17 to 28 mV, against 32 to 34 mV at slow_hot).
The follower error at 0.2 V stays within 0.5 mV there. These two margins have no own
row, since the follower error already covers what they put at risk.

The inner loop's margin at slow_cold_bcs, 42.5 deg, is below the project's own stretch
goal of 45 deg, as at fast_cold (41.6 to 42 deg). It is listed in signoff/pending.

## Heavy-load mode, 10 seeds a corner

`make sweeps` also runs the whole bench in the heavy-load mode (hl = 1, 10 kOhm ||
1 nF) over 10 mismatch seeds at each of the four sign-off corners, where CI runs 3.
Run: `signoff sim signoff/jindamp.toml whole --corner typical,slow_cold,slow_hot,fast_cold
--samples 10 --at hl=1 --at cl=1n`, 2026-12-25, 19:56 to 20:10 UTC, on commit 803d389
(the first stage and the DAC extracted, the other blocks schematic), results in
build/sweeps/heavy_load.

| corner | offset before trim, mV | after calibration, mV | 1 us later, mV | error after the step, mV | EN to done, us |
|---|---|---|---|---|---|
| typical | -0.909 to 1.085 | -0.120 to 0.105 | -0.121 to 0.105 | -0.141 to 0.076 | 57.2 |
| slow_cold | -0.906 to 0.952 | -0.063 to 0.058 | -0.062 to 0.058 | -0.093 to 0.031 | 57.2 |
| slow_hot | 0.037 to 2.001 | -0.162 to 0.145 | -0.165 to 0.144 | -0.265 to 0.047 | 57.2 |
| fast_cold | -1.196 to 0.787 | -0.111 to 0.117 | -0.111 to 0.117 | -0.127 to 0.099 | 57.2 |

Every one of the 40 seeded runs holds the mode's rows. The same command also ran the
bench once at each corner without mismatch; at slow_cold that run stopped on
"timestep too small" at 10.5 us (ngspice: "trouble with node inp"), just after EN's
second rise. With ngspice's default pivot threshold or gmin, or with a largest step of
10 ns in place of 20 ns, the same run goes on (tried to 13 us); with the project's
options (pivrel 1e-2, gmin 1e-11, which two other runs needed) it stops. It is listed
in signoff/pending.
