# Trim DAC: short mid-scale step from equal-sized switches

**Failure.** In the first version every bit's steering pair was the same
minimum switch (sg13_lv_pmos W=0.3u L=0.13u). Without mismatch, the
011111 -> 100000 step came out at 0.963-0.979 LSB (max |DNL| 0.02-0.04 LSB),
and the net current at code 32 with cal = 1 was -0.4 to -0.8 nA instead of 0.

**Cause.** The on switch holds its bit's drain node at its own Vsg. The MSB's
switch carried 640 nA against 20 nA in the LSB's, 32x the current density, so
s5 sat about 0.1 V above s0 (0.67 V against 0.56 V at slow_cold). The MSB
units then had 0.1 V less Vsd and lost ~0.1 % of their current through their
output conductance, against 32 units' worth of current.

**Fix.** Each bit's pair is now 2^k copies (m=2^k) of the minimum switch, so
all drain nodes sit at the same level. The step is now 1.0000 LSB at every
corner, and the charge each edge puts into d1 or v1 fell from 0.6-0.7 fC to
0.4 fC or less (so the edge charge was not set by the switches' overlap
capacitance, which grew 32x on the MSB).
The cost is about 32 fF on t5b and t5, which a minimum inverter still drives
with a 0.2 ns edge at slow_cold.
