# DFC block bench: X above 0.33 V, and S2's resistance over 1 kOhm in one seed

**Seen.** The DFC block bench (benches/dfc.sp, extracted and schematic alike) put
X at 0.39 V at typical and 0.44 V at slow_cold, not at the 0.33 V that the
schematic's comments assume, with I10 = 5.6 uA against I9 = 4.8 uA. S2 and S2P
read 0.21 kOhm at typical and 0.46 kOhm at slow_cold and slow_hot. Over 5
mismatch seeds at slow_cold, X reached 0.52 V and the switch 1.08 kOhm (sample 1),
above the 0.5 kOhm in the schematic's comment.

**Cause.** M10 is 0.85 of the pb diode's W/L but sits at Vsd ~0.8 V against the
diode's ~0.5 V and at twice its L, so it carries 5.6 uA, not 4.3 uA. The excess
over I9 flows through Rx (30 kOhm) into xb (0.36 V from 10 uA in the bias's
33 kOhm bar), so X sits above xb. A 10 mV Vth step in M9 (one sigma) moves I9 by
~0.8 uA and X by ~50 mV across Rx and xb's 33 kOhm, and near 0.5 V at 1.08 V and -40 C both halves of the transmission
gate are close to threshold.

**Fix.** No size changed. The row on S2's resistance holds the switches' 2 kOhm
budget (the damping loses about gm9 Ron, under 15% there) over 5 seeds at every
corner, the saturation rows hold X between M9's and M10's limits, and the
schematic's comments give the simulated figures. If the margin is wanted back, a
lower X (M10 nearer 4.3 uA) lowers the switch's resistance most.
