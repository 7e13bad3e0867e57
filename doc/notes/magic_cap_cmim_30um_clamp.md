# Magic: the cap_cmim generator cuts a unit to 30 um a side

**Seen.** Asked for a 36.5u x 36.5u cap_cmim (one of Cm2's four units), the kit's
Magic generator printed "Capacitor width must be <= 30.0" and "Capacitor length
must be <= 30.0" and drew a 30 x 30 um unit (31.2 um over its Metal5), about
1.4 pF in place of 2 pF, with no error returned to the script.

**Cause.** The generator's defaults set wmax and lmax to 30 um and its check clamps
w and l to them. The kit's DRC deck allows the larger unit.

**Fix.** layout/jindamp_dfc.tcl passes `wmax 40 lmax 40` with the unit's size.
The generated unit is 36.5 um of MIM in 37.7 um of Metal5, drc passes, and lvs
matches the four units against circuits/jindamp_dfc.sp.
