# Stage 2 layout: Metal1 minimum area at the clamps' contacts

**Seen.** The first drawn stage 2 (layout/jindamp_stage2.tcl) passed lvs and gave
four M1.d (Metal1 minimum area, 0.09 um2) violations, at the source and drain
contacts of the two 0.3u/0.5u clamps XOFF2 and XOFF6.

**Cause.** At w = 0.3 um the generator's contact pad is 0.3 x 0.21 um (0.063 um2).
The clamps' columns are reached by Metal2 from the generator's via1, so no wire
widened their Metal1.

**Fix.** Each clamp's contact pads are lengthened to 0.45 um on the side away from
the gate. drc then passed with no violation.
