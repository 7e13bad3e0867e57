# Heavy-load legs in the bias block moved the normal mode's currents

**Seen.** The first cut of the heavy-load mode split the tail's NMOS mirror
XMN1 (4u/2u) into eight 0.5u/2u units and switched seven of them off in the
mode. The startup bench at typical then gave a tail of 19.07 uA in the normal
mode against 23.06 uA before (-17 %). The next cut kept XMN1 whole and put
the mode switches in series with the legs' drains: 22.70 uA (-1.6 %), and the
DAC line 1.2012 uA against 1.2239 uA (-1.9 %).

**Cause.** sg13_lv NMOS of 0.5 um width carry less current per micron than a
4 um device at the same gate voltage (narrow-width effect), so eight narrow
units are not one wide one. A drain-side switch with its gate at vdd passes
pb1 (~0.67 V) with only ~0.5 V of drive; its drop of a few tens of mV lowers
the mirror's Vds, and with it the current through channel-length modulation.

**Fix.** The switches steer gates only. The normal legs are the devices they
were (XMN1, XMN4 and the detector sink), with their gates on a line gn that
follows ibias in the normal mode and sits at vss in the mode; each mode leg
has each device of its normal leg several times in series (eight for the
tail, three for the DAC line and its detector sink), on a line gh that does
the opposite. No current flows through a switch, and the normal mode's
currents are those before the mode to the printed digit (startup bench, the
four corners). In the mode the tail runs at 1/9.3 and the DAC's step at 1/3.4
at typical (bias_hl bench: 8.4 to 10.0 and 3.2 to 3.5 over the corners).
