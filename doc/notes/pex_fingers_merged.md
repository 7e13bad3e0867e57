# Six extracted blocks: one instance a finger would have cost a third more CPU

**Seen.** Before the benches moved onto the four new layouts, a copy of the project
with every multi-finger device of the bias, second stage, output stage and DFC
block written out as one instance a finger (as Magic extracts them) ran the whole
bench at typical in about 1.33 times the time of the same runs with those blocks
as schematics (two seeds each, `signoff sim ... whole --samples 2`, 2026-12-26).
The whole bench is most of CI's 141 core-minutes, so all six blocks extracted that
way would have come to roughly 185 core-minutes, against a limit of 200.

**Cause.** Magic writes every finger as its own instance: the output stage alone
comes out as 160 devices (57 of ML, 84 of MP) and the trim DAC as 317. ngspice
spends most of a whole run evaluating the PSP devices, so its time follows their
count rather than the nodes.

**Fix.** `make pex` extracts each block with Magic (layout/pex.tcl, capacitance
only, as signoff extracts it) and layout/merge.py joins the fingers that share
model, length and nets into one instance with their widths, areas and perimeters
summed and ng set to the count. signoff takes that netlist through the cells'
`extracted` key and checks that it matches the schematic and holds at least half of Magic's
capacitance. The six blocks come to 150 instances where Magic wrote 716. A normal
whole run then took 17 to 19 s at each corner and a heavy-load one 37 to 42 s (four
at a time on 8 cores), against about 40 s and 112 s before with only the first
stage and DAC extracted.

Two traps met on the way. Magic's own `ext2spice merge conservative` joins the
fingers with `M=n` but keeps the first finger's areas, and Magic gives a net's
whole diffusion area to one device on it, so `M` multiplied that area by the count
(90 um2 of the first stage's tail became 2900 um2). And a merged device whose
areas all sat on other devices gets `as=0`, which the kit's model reads as "compute
it", counting the diffusion twice; merge.py writes a negligible 1e-24 m2 instead.
