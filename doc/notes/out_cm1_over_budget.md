# Output stage: Cm1 at the wcs corners above what gm1's row allows

**Seen.** The output stage's bench (benches/out.sp through `signoff sim
signoff/jindamp_core.toml out` at the four corners, extracted layout) gives Cm1 from
v1 to out through S1 of 12.902 pF at slow_cold and 12.910 pF at slow_hot (schematic:
12.919 and 12.927 pF). The row out_cm1 allows 12.89 pF, the capacitance at which
gm1's row (162 uS) still gives gm1/(2 pi Cm1) = 2 MHz.

**Cause.** The budget was set for Cm1 = 11.7 pF at its 1.1x. The kit's model gives
four 44.2u x 44.2u units 11.750 pF at typical (the area term, 11.72 pF, and a little
more), and the extracted stage adds 20 fF from c1n to v1 and loses 38 fF through pb
(see the note "Output stage: extracted Cm1 below the schematic's, through MP's
gate"): 11.732 pF, so 12.90 to 12.91 pF at 1.1x, 0.1% over.

**Fix.** Not made, since either way changes a size or another block's row. The loop
itself keeps its margin: stage 1's bench gives gm1 = 196.5 uS at slow_hot on its
extracted layout, 2.42 MHz with 12.91 pF. Two ways close it: gm1's row at 163 uS
(2 MHz at 12.97 pF), or Cm1's units at 44.1u x 44.1u (about 12.86 pF at 1.1x).
