# Drawn core: first DRC run, via pads and thin corners

**Seen.** The first drawn core (layout/jindamp_core.tcl) matched its flat
schematic at once, but the kit's KLayout deck, through `signoff run --only
drc,lvs` on a scratch configuration of kind analog, gave 31 errors in four rules:
M2.d and M3.d (minimum area, 0.144 um2) at three via pads, M2.b (Metal2 space,
0.21 um) at the DAC's seven port pads, and M3.a (Metal3 width, 0.2 um) at the
corners of the DAC's pin lines.

**Cause.** A lone cut with 0.3 um pads leaves 0.09 um2 of metal where no wire
continues on that layer: at the via onto ML's gate strap, at the OR2's output
and between the two cuts down to the output stage's cal line. On the DAC's ports
the 0.3 um Metal2 pad came within 0.2 um of the inverter output beside each
input line. The pin lines are 0.2 um wide and met their risers at the risers'
centre, so each corner lost a 0.1 um square and narrowed below the width rule.

**Fix.** The lone pads are 0.3 x 0.5 or 0.4 um squares; the DAC's port cuts
land on the 0.2 um input lines with a Metal3 pad only; each pin line runs on to
the far edge of its riser, which starts 0.1 um below the line's centre. drc then
passed with no error, and lvs still matched.
