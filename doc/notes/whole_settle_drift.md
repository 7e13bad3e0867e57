# Settling time read as met while the output was still moving

**Seen.** The follower stand-in (tests/cases/whole_follower.sp) slowed to a
5 us time constant, 10 us of run after the step: the settling reader gave
9.5 us and a step error of -23 mV, as if out had settled. With a first guard
(out may move by a tenth of the band in the last 0.2 us) a 2.2 us time
constant still read 8.4 us, while out ends 2.06 mV (more than the 2 mV band)
from its true final value: the true settling lies past the end of the run.

**Cause.** v_final is the mean of out over the last 0.2 us. While out still
drifts, that mean sits on the drifting tail, and out enters a 1 % band
around it before the end: the band moves with the signal. A slow tail's
remaining error is its slope times its time constant, many times the drift
seen within 0.2 us.

**Fix.** meas/whole.py raises NotSettled when out moves by more than 1 % of
the band within the final 0.2 us window (and when the band is left inside
that window). tests/test_whole.py runs the stand-in with 2.2 us and 5 us time
constants and expects the refusal; with 0.5 us and 0.8 us the reading matches
tau ln(100 k) within 0.01 us.
