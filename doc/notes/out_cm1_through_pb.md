# Output stage: extracted Cm1 below the schematic's, through MP's gate

**Seen.** The output stage's bench (benches/out.sp through `signoff sim
signoff/jindamp_core.toml out`, typical) gives Cm1 = 11.732 pF on the extracted layout
against 11.750 pF on the schematic, although the extracted netlist adds 20 fF from
c1n to v1 in parallel with it. The same extracted run, repeated in ngspice with the
capacitors on pb taken out of the netlist, gives 11.771 pF, as expected.

**Cause.** pb's Metal3 line to the west edge crosses the v1 and c1n drops from the
capacitor array: 0.44 fF from pb to v1 and 0.24 fF from pb to c1n. pb's only
source is the bias diode (19 kOhm at 5 uA, from the bench's own copy), so v1 moves pb,
and MP's transconductance turns that into a current into out of opposite sign, about
55 times the coupling: -38 fF across Cm1.

**Fix.** None needed for the loop: 0.3% of Cm1, well inside the capacitor's own
corners (0.9x, 1.1x). pb's taps on MP's strap were cut to one at the west end; a pb
line clear of the drops would have to cross out's bus instead. At the core level pb's
wire should also stay away from v1 and c1n.
