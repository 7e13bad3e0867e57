# Settling bench: the final window ran into the next edge

**Seen.** The first run of benches/datasheet/settle.sp at typical was refused as not
settled: out moved 155 uV in the final window of the rising step, against a 20 uV
band (0.01 % of 0.2 V), although out was flat to 0.1 nV from 6 us on.

**Cause.** The final window ended at the next step's input midpoint, 5 ns into the
falling edge, where out already follows it. Once the window was moved, a second fault
showed: the input's levels were taken as its minimum and maximum, but the pin (100 Ohm
and 1 pF) carries the follower's kick-back at each edge, 0.5 mV beyond either level,
so no sample before an edge sat within 0.2 mV of the "level".

**Fix.** meas/datasheet.py ends each final window where the next step starts (the
input's last sample within 0.1 % of the step of its old level), and takes the two
levels as the medians of the samples either side of the middle of the range. out then
moves 6 nV (rising) and 0.05 nV (falling) in the final windows at typical; the same
deck at reltol 1e-5 against 1e-6 moved each settling time by less than 0.2 ns.
