# Bias start-up on the extracted bias block: the DAC line's kick overshot

**Seen.** The first sign-off run with all six blocks extracted (2026-12-26) read
bias_startup at 2.18 us at slow_hot, over its 2 us limit; with the same blocks as
schematics the bench read 1.66 us. The slowest branch was the trim DAC's: its
line pbd fell to 0.594 V under the kick and came back to its level of 0.690 V with
the line's own 0.64 uA, so the DAC's current took 2.2 us to come within 2 %.

**Cause.** The detector of 16 DAC units (0.5u/10u) answers as slowly as the units
it copies, and on the extracted block its node det carries 35 fF of wiring and
pbd another 0.36 pF (most of it the DAC's own reference line). det began to rise
only when pbd had already passed its level, and the 5 uA kick ran on for another
~60 ns, about 90 mV. Removing det's wiring capacitance from the extracted netlist
alone brought the bench to 1.89 us, and det's and pbd's together to 1.78 us.

**Fix.** The detector's units are drawn at half the DAC unit's length (0.5u/5u).
Each carries about twice a unit's current at the same gate voltage, so the 16 of
them outrun the sink of 8 unit currents about one ratio of two (~30 mV of pbd)
earlier, and answer faster. `signoff sim ... startup` at the four corners then
read 1.05 to 1.60 us (slow_hot) in the normal mode, and 2.29 to 3.50 us from the
switch to the mode's legs in the heavy-load mode. A kick of 2.5 uA as well
brought slow_hot to 0.71 us on the edited netlist, but XMKS sits in the mirror
array at the array's unit size, so it was left at 5 uA.
