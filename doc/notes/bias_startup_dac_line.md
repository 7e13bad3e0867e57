# Bias start-up: the trim DAC's gate line took 2.1 us at slow_cold

**Seen.** The startup bench (every branch within 2% of its final current)
read 1.72 us at typical and 2.11 us at slow_cold, against 2 us; every branch
but the DAC's settled in ~0.05 us.

**Cause.** The DAC's line pbd carries the gates of 64 units and of its 32-unit
reference diode (0.5u x 10u each, ~3 pF in all) and only 0.64 uA (32 units of
20 nA): ~2.6 us to fall from vdd, where EN low holds it, to its level.

**Fix.** A start-up kick in the bias block: while enabled and pbd is still
high, a second 5 uA mirror pulls it down; a detector of 16 DAC units on pbd,
against a 0.16 uA sink, turns the kick off (through a NOR with EN) once the
units carry ~10 nA each. Startup: 1.43 us at typical, 1.64 us at slow_cold.

## Second failure: the kick fired again every ~1 us

**Seen.** In the whole bench at slow_cold, mismatch sample 8 (first full
sign-off run after the kick went in), out jumped by up to 1.7 mV every
~1.05 us after done, each jump starting with a 30 uA step of supply current
and ringing at ~20 MHz; the reader refused the step ("not settled").

**Cause.** The detector's sink was a single 0.5u/8u NMOS from the reference,
which does not track the DAC units' current over corners (the units' current
follows XMN4, 0.5u/2u): at slow_cold the 16-unit detector outran it by little,
so det sat near the NOR's threshold at steady state, drifted down, fired the
kick, and was pushed back up by it: a relaxation oscillation on pbd.

**Fix.** The kick fires once per enable: an SR latch (two NORs) armed by EN
low and set by det; det is held low while disabled; the sink is XMN4's own
device four times in series (8 Iu, a ratio of 2 to the detector's 16 Iu that
holds over corners). Startup 1.12 to 1.65 us at the four corners; the 20
slow_cold seeds of the whole bench all settle.
