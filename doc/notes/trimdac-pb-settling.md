# Trim DAC: slow pb line at start-up

**Failure.** With the pb reference at 0.64 uA (sg13_lv_pmos W=0.5u L=10u,
m=32) and nothing else driving pb, the DAC's output current comes within 2 % of
its final value only 1.4-1.9 us after the reference current steps on (the
block bench's pb_settle_us over the four corners). That is most of the 2 us
start-up budget for the bias branches, and it delays the first decision of the
trim search.

**Cause.** pb carries the gates of the 64 units (about 31 fF each, 2 pF in
all) plus the reference diode's own gate (1 pF). Starting from zero current,
the reference current has to slew all of it down by a Vsg of about 0.45 V. The
units' gate area is set by their matching (W*L = 5 um2 for ~2 % sigma), so a
unit's charge per amp cannot shrink without losing DNL margin.

**Fix.** The units stay as they are; the bias block kicks pb down at start-up
with a second mirror that a replica of the units turns off near pb's final
level. Tried in the block bench as the other way: a reference of m=64 at
1.28 uA (same Iu) cuts the total capacitance per amp of reference current from
3x to 2x a unit's and gave 0.92-1.23 us without a kick; it stays available if
the kick is ever dropped.
