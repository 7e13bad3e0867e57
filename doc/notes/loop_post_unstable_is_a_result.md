# Loop bench: an unstable loop was reported as a broken measurement

**Seen.** With the damping capacitor Cm2 planted at 0.07 pF (below C2/2, the fault
tests/faults/cm2_below_c2.patch), the loop bench's post script exited with status 1
at every corner where the loop failed the stability rules, so `signoff sim` printed
"the post of bench loop exited with 1" and the phase_margin row came out as an error
of the bench, not as a failed row. A planted instability could then not count as
caught, and an unstable amplifier would have read as a broken measurement.

**Cause.** benches/loop_post.py put every LoopError into one list and exited with 1,
whether the loop could not be measured (a missing or garbled file, a sweep too
coarse to read a crossing) or was measured and found unstable (|T| >= 0 dB at a
-180 deg crossing, a swapped sign, an unstable inner loop).

**Fix.** meas.loop.VERDICTS and is_verdict() tell the two apart (following
InnerLoopUnstable to the inner probe's own failure); loop_post.py prints no margin
for a loop that fails the rules, says why on stderr, and exits with 0, so the row
fails; it exits with 1 only where the loop could not be measured. Tests:
tests/test_loop.py (the inner-unstable and swapped-sign post cases, is_verdict on
each kind of failure). The loop bench also sweeps 100 points a decade (from 40):
with the planted Cm2, the resonance near 25 MHz moved 38 deg between two points at
40 a decade.
