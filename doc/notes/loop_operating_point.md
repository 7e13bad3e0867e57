# Loop bench: operating point through ngspice's transient fallback

**Seen.** In a CI run one loop run (typical, mismatch seed 10) found its
operating point only after dynamic and true gmin stepping and source stepping
had failed, through "Transient op". Its figures looked like its neighbours'.
Of the 44 loop runs of the four corners with their ten seeds, every run needed
gmin stepping, and one (slow_cold, seed 2 of the current netlist) fell back to
the transient operating point.

**Tried.** Newton alone does not converge in this circuit from the default
start, even with 5000 iterations (itl1), at typical. A .nodeset on the
high-gain nodes (v1, v1g, d1, v2, out, fb, X) and on the start-up kick's
latch (q, qb, det), at their typical levels, made it worse: of eight runs
tried, two fell back to the transient where one had without it (at slow_cold
those levels lie 50 to 90 mV off). A .nodeset of all 115 nodes at the
typical corner's own solution converged directly there, but it would be a
generated list for each corner and seed.

.option rshunt=1e12 (1 TOhm from every node to ground) brought the 44 runs
of that test through gmin or source stepping, but in the next sign-off run the
same seed's third AC analysis still fell back to the transient, and a whole
run (fast_cold, seed 16) stopped on "timestep too small" at 5.46 us.

**Fix.** A larger pivot threshold for every simulation: pivrel = 1e-2 (of the
column's largest entry; ngspice's default 1e-3), in signoff/jindamp.toml's
[spice] options, which the model's decks read too. With it, one whole run of
the heavy-load mode (fast_cold, seed 10 of `make sweeps`) stopped on "timestep
too small" at 0.37 us, at the bias block's start-up, where the defaults ran;
gmin = 1e-11 S (default 1e-12, 3 pA at 0.3 V) beside it lets that run, and the
loop runs, finish with the same figures. All 88 loop runs of that
sign-off run (both modes, the four corners, ten seeds each) then converge in
dynamic gmin stepping, none through source stepping or the transient fallback,
and their figures agree with those before to the printed digits
(loop_post.py on three of them); the whole run of fast_cold seed 16 runs to
its end. The operating point still needs ngspice's gmin stepping, since Newton
from the default start does not converge in this circuit.

The whole bench's first operating point (EN low, so every bias branch is off
and several nodes are tied down only by leakage) comes from the transient
fallback at slow_cold. The run starts there with EN low and the circuit's own
start-up follows at 0.2 us, so it was left as it is.
