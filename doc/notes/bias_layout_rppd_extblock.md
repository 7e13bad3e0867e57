# Bias layout: Magic wrote the rppd bars without EXTBlock

**Seen.** The first GDS of layout/jindamp_bias.tcl held the four rppd bars (XRNB and
the three of XRXB) with pSD, SalBlock and the resistor markers, but no EXTBlock
(111/0). Writing the kit's rppd alone, in a cell of its own and flattened into the
top cell, gave the same.

**Cause.** The kit's Magic output rule for EXTBlock grows the resistor body into the
poly beside it and comes out empty for the generator's rppd. Without EXTBlock the bar
takes the tip and halo implants, and the kit's deck checks its 0.18 um enclosure
(Rppd.d) only where the layer exists, so drc alone does not catch it.

**Fix.** `make layout` runs layout/extblock.py on each GDS that Magic writes: every
rppd cell gets EXTBlock 0.18 um round its poly, heads included. Blocks without rppd
are left as Magic wrote them. drc passes with the layer in place.
