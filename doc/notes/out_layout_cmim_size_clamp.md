# Output stage layout: the MIM generator clamps a unit to 30 um

**Seen.** In a scratch Magic run, `magic::gencell sg13g2::cap_cmim` with w 44.2 and
l 44.2 (Cm1's unit) drew units of 30 um x 30 um. The only sign was "Capacitor width
must be <= 30.0" on stderr; the script went on, and LVS would have seen four
30u x 30u capacitors against the schematic's 44.2u ones.

**Cause.** The kit's Magic generator for cap_cmim has wmax = lmax = 30 um among its
defaults, and its check clamps larger values instead of failing. The kit's rule only
bounds one MIM device's area (MIM.g, 5625 um2, 75 um a side).

**Fix.** layout/jindamp_out.tcl passes `wmax 50 lmax 50` with the unit's size. The
2 x 2 array then has 44.2 um plates, and LVS matches the schematic's
`cap_cmim w=44.2u l=44.2u m=4`.
