# DFC layout: Rx was no device until its EXTBlock hint was given in internal units

**Seen.** The first drawn DFC block passed drc, and lvs failed: signoff found no
EXTBlock (111/0) over Rx, so Magic extracted no rppd, and xb lacked its resistor
end. A `property MASKHINTS_EXTBLOCK` on the top cell, with the resistor's box
taken under `units internal`, still wrote no 111/0 into the GDS.

**Cause.** Magic's GDS output leaves EXTBlock off rppd (a known trap of this kit),
and a mask hint is the way to add it. The `property` command reads the hint's
coordinates in the current units, and the script works in microns, so a box of a
few thousand internal units became one far larger than the cell, and none was
written. A scratch cell showed the scale: a hint of "0 0 400 400" came out 2 um
wide under `units internal` and 56.6 um wide under `units microns`.

**Fix.** layout/jindamp_dfc.tcl sets the hint between `units internal` and `units
microns`, over the resistor's pSD box (bar and heads). The GDS then carries one
EXTBlock box at (11.07, -1.31) to (11.93, 57.31), and drc and lvs passed.

Later the bias block brought layout/extblock.py, which the layout rule of the
Makefile runs on every GDS and which puts EXTBlock over every rppd cell. The DFC
script's hint was then dropped, so that one step covers every resistor.
