# Stock flow: two Liberty revisions, a snapped core, and an old count read

**Seen.** Taking jindamp_cal through the kit's stock OpenROAD flow (flow/run.sh):
- the platform's own copy of the standard-cell Liberty is revision 0.1.3, the kit's
  under $PDK_ROOT is 0.1.4; their tables differ and some cell names changed;
- a core corner at (17.5, 17.5) um was moved by the floorplanner to (17.76, 18.9)
  with warning IFP-0028;
- the first parser of the routing log, given an unreadable last violation count,
  reported the count before it (10 instead of failing);
- OpenROAD's `check_setup` returns 0 when it finds problems and 1 when clean.

**Cause.** The platform ships a Liberty of its own; the core's corners were off the
site and row grid (0.48 x 3.78 um); the parser skipped lines that it could not read;
`check_setup`'s return value is a "clean" flag, not an error count.

**Fix.** flow/jindamp_cal/config.mk names the kit's typical, slow and fast Liberty;
the die and core sit on the 0.48 x 3.78 um grid; flow/figures.py fails on any count
or slack line that it cannot read (a test in tests/test_flow_figures.py holds it);
flow/slack.tcl exits 1 when `check_setup` returns 0.
