# Phase margin read 20 degrees off across a narrow notch

**Seen.** A loop gain with a notch (complex zero pair, damping 0.01 to 0.02)
near its 0 dB crossings, sampled at 50 points a decade: margins() read one
crossing's margin as 53 deg where the exact value is 34 deg, and another
13 deg off, with no error.

**Cause.** Gain and phase were interpolated linearly in log f between the
two points around each crossing; the phase there turned by tens of degrees
within one sweep step, so the straight line was a guess. A dip narrower than
the step can also hide two crossings altogether; no reader can see those.

**Fix.** Each crossing is also read with a cubic through the four nearest
points; if the two readings differ by more than 0.25 deg or 0.5 % in
frequency, or the phase moves more than 15 deg between two points next to
the crossing, margins() raises SweepTooCoarse instead of returning a number.
Over a few hundred notched and multi-pole loops at 30 to 60 points a decade,
every reading it accepts is within 0.24 deg of a 2000-point-a-decade one.
The benches sweep at least 40 points a decade.
