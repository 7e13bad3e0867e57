# Output stage layout: Metal3 minimum area at a gate tap

**Seen.** The first drawn output stage gave one M3.d violation (Metal3 minimum area,
0.144 um2) in the kit's KLayout deck, at (-5.45, 1.3), through `signoff run
signoff/jindamp_core.toml --only drc,lvs`.

**Cause.** ML's gate strap had four taps up to the v2 line in Metal3, and the line
stopped 0.35 um short of the easternmost one. That tap's 0.3 x 0.3 um Metal3 pad was
left on its own, under the minimum area, although the Metal1 strap still joined it
to v2.

**Fix.** One tap at the strap's west end, with the line running onto its pad. The
strap itself carries v2 along the row, so the line no longer runs over the drain
columns either (out to v2 fell from 5.6 to 3.7 fF in the extracted netlist, and out
to pb from 6.9 to 4.6 fF with the same change on MP's strap). drc then passed.
