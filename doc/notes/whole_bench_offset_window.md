# Whole bench: EN fell before the untrimmed offset could be read

**Seen.** whole_post stopped with "only 0.100 us between done and en's fall;
the offset window needs 0.5 us" at typical.

**Cause.** The deck's first EN pulse ended at 4.6 us, and with CAL low the
logic raises done at ~4.5 us (its synchroniser plus two periods); the
reader takes the untrimmed offset over the 0.5 us before EN falls, after done.

**Fix.** EN falls at 5.1 us; CAL rises at 5.15 us and EN again at 5.3 us,
0.2 us before a CLK edge, so the calibration still ends well inside the
30 us run.

## A run that stopped: the input pin with no capacitance

**Seen.** One whole run of 84 (fast_cold, mismatch sample 2) stopped at
0.35 us with "timestep too small ... trouble with node inp", while the
output slewed up through 0.3 V at start-up. Any small change of ngspice's
tolerances (gmin, abstol, vntol, or trap integration) let the same run
through, so the stop was numerical, not a fault of the circuit.

**Cause.** The deck drove the input pin through 100 Ohm with nothing but
junction capacitance on it: a stiff node, where M2's gate current during the
start-up slew upset the step control.

**Fix.** The bench's source now has its pin capacitance too (1 pF at inp),
as a real source and pad do; the run completes with the tolerances unchanged.
