# Magic: the kit's via procedures drew nothing under `units microns`

**Seen.** In the first trim DAC layout script, every `sg13g2::via1_draw` (and
via2, via3) call returned without error and drew no cut; LVS then saw the array's
tracks open from their buses.

**Cause.** The script works in microns (`units microns`), and the kit's via
procedures read the cursor box in Magic's internal units, so a 0.2 um box became a
box far below one grid step.

**Fix.** The script's `via` procedure switches to `units internal` around the
kit's call and back to microns after it (layout/jindamp_trimdac.tcl). drc and lvs
then passed.
