# Heavy-load mode lost to a strap that raises EN with it

**Seen.** With EN, CAL_EN and HEAVY_LOAD tied to a supply that ramps from 0 in
10 us (a board strap, or all three raised by one reset), the amplifier came up
in the normal mode with its 1 nF load: DONE rose 15.5 us after the supply
passed half of vdd, the normal mode's 17 periods, and the logic's mode copy hl
stayed low (powerup bench, typical, before the fix).

**Cause.** The logic held heavy_load in a latch that was transparent while EN
was low and closed on EN's rise. When the pin rises with EN, the latch closes
on the value it had just before, and which one wins is a race (in ngspice the
two kit buffers switch together; in silicon either can win). CAL_EN, read at
the synchronised EN's first clock edge, worked tied high.

**Fix.** hl is a flop that takes heavy_load at the same edge as CAL_EN, two to
three clock periods after EN rises, and is cleared while EN is low. The bias
now starts every enable in the normal mode and switches to the mode's legs at
that edge. The first decision comes W + K = 9 periods later; after the switch
every bias branch is within 2 % in 2.3 to 3.4 us over the corners (startup
bench with hl rising 2 us after EN, own row hl_bias_switch), so W stays at one
period. The powerup bench is kept as a row at every corner (hl_powerup_mode,
hl_powerup_done, hl_powerup_offset), and the logic bench has the cases of
heavy_load rising with EN and one period after it.
