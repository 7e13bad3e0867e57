# Heavy-load mode: bits too short for the comparator at 1/8 current

**Seen.** With six periods a bit in the heavy-load mode and the logic bench's
comparator model eight times slower than in the normal mode (6.6 us), the
mode's residual sweep failed 1979 of its cases, with residuals up to 16.5 LSB.

**Cause.** In calibration the first stage runs as a comparator, and at 1/8 of
its tail current and 1/3 of its DAC current, the half-LSB residual's current
into v1 is three times smaller and the stage's own conductances eight times.
After a full-scale decision of the other sign, the comparator needs up to
5.5 us to cross back (bench dr1_comparator with hl = 1 and 1 nF on out,
slow_cold; 3.0 to 5.5 us over the four corners, against 0.65 to 0.85 us in the
normal mode). A decision read earlier repeats the previous one.

**Fix.** Each bit gets K = 8 periods in the mode (8 us at 1 MHz, 1.5 times the
slowest decision; rows hl_comparator_rise and hl_comparator_fall hold the
decision within 6 us). To stay within 60 us from EN to DONE, the wait for the
DAC line before the first bit is one period (the first decision comes 11 us
after EN at the earliest, the bias is within 2 % by 3.9 us) and the recovery
before DONE six (the output is within 0.1 mV of its final value 4.3 us after
the reconnection, bench recon with hl = 1).
