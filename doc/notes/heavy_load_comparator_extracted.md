# Heavy-load comparator on the extracted blocks: v1's time constant

**Seen.** With all six blocks extracted, dr1_comparator in the heavy-load mode
(1 nF) read t_fall at 6.85 us at slow_cold, against its row of 6 us; on the drawn
first stage and DAC alone it had read 5.73 us. t_rise stayed at 4.8 us.

**Cause.** In calibration the first stage drives v1 open loop at 1/8 of its tail,
so v1 is a node of some 0.5 pF behind the stage's output resistance, a time
constant of about 1.3 us. After a full-scale decision v1 sits 325 mV above d1 and
creeps back towards a level a few millivolts past stage 2's trip point (50 mV
above d1 in the mode), so the crossing takes over four time constants; the output
then needs 1.2 us more to lift 1 nF to the NAND's threshold. Every femtofarad on v1
costs about 10 ns. The extracted output stage adds 110 fF there in calibration:
S1S ties Cm1's freed plate c1n to v1, and with it c1n's 72 fF from the MIM bottom
plates to the substrate, and the v1 line to the cell's west edge adds 16 fF.

**Tried** (on the run's extracted netlist at slow_cold, each alone):

| change | t_fall |
|---|---|
| none | 6.85 us |
| c1n's 72 fF to vss removed (as if S1 sat on v1's side of Cm1) | 6.16 us |
| that and the output stage's v1 line removed | 6.00 us |
| the comparator read by a NOR2 of out and calb (a lower threshold) | 6.84 us |
| the comparator read at v2 by an OR2 with calb | 5.82 us |
| the comparator read from a copy of the output stage without its load | 5.63 us |
| the trim DAC as its schematic | 6.05 us |
| the output stage as its schematic | 5.89 us |

**Fix.** The comparator first read v2 through a kit OR2 with calb (5.82 us). That
failed at the crossings: at fast_hot_low in the normal mode, with half an LSB of
overdrive, v2 settled at 0.44 V, below the OR2's threshold, since it lacks the output
stage's gain, and the decision never came within the bit (t_rise 2.03 us against 2
periods; the whole bench's offset after calibration there went to -0.35 mV). The
core now reads a copy of the output stage without its load: MR (1.36u/0.13u, one ML
finger's share of 84) against MRP (one MP unit, 1u/0.25u, from pbx) drive cr, and comp
= NAND(cr, cal). cr switches where out would, at the full gain, in nanoseconds. Over
the four corners dr1_comparator then read t_fall 3.47 to 5.63 us (slow_cold) and
t_rise 3.18 to 4.32 us in the heavy-load mode, 6 % inside the row, and 0.61 to 0.88
us in the normal mode. The copy draws about 5 uA. With EN low both MR and MRP are
off, and the first sign-off run with the copy stopped one whole run (typical, seed 19)
on "timestep too small" before EN rose, with cr floating; a small PMOS (0.5u/0.5u, gate
cal) now holds cr at vdd whenever cal is low.
