# Bias bench: the DAC unit read 1.65 uA without the DAC's diode

**Seen.** The first run of benches/bias.sp read pbd_na = 1655 nA in a 0.5u/10u DAC
unit at typical, against 20 nA, and a mode ratio of 1.0.

**Cause.** pbd's PMOS diode is not in the bias block: it is the trim DAC's 32-unit
reference (XMR_00 to XMR_31). The bench had only the unit, so XMN4 pulled the line
towards vss and the unit ran with its gate near 0 V.

**Fix.** The bench carries the DAC's reference as one 32-unit diode on pbd. The unit
then reads 19.1 nA normal and 5.65 nA in the mode at typical (ratio 3.38).
