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
| the trim DAC as its schematic | 6.05 us |
| the output stage as its schematic | 5.89 us |

**Fix.** The logic reads the comparator at v2, a stage before out, through a kit
OR2 with calb (comp = v2 in calibration, 1 otherwise, as the NAND gave). v2 swings
rail to rail on ML's gate, and out's trip on v2 lies within a few tens of mV of the
gate's, which is microvolts at the input. `signoff sim ... dr1_comparator --at
hl=1 --at cl=1n` at the four corners then read t_fall 3.37 to 5.82 us (slow_cold)
and t_rise 3.45 to 4.61 us; in the normal mode both stay within 1.16 us. The
margin at slow_cold is thin (3 %); taking c1n off v1 (S1 on v1's side of Cm1) is the
next step if it closes.
