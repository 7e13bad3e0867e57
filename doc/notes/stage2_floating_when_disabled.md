# Stage 2 left floating with EN low: runs that stopped and an output that sank the load

**Seen.** The heavy-load mode's whole bench without mismatch at slow_cold
stopped on "timestep too small" at 10.5 us, 0.2 us after the second enable,
with the sign-off options (pivrel 1e-2, gmin 1e-11); with the defaults, or a
10 ns largest step, or a changed clock edge, it ran. Every slow_cold whole run
found its first operating point only through ngspice's transient fallback,
after gmin and source stepping had failed, which also cost about 12 s a run.

**Cause.** With EN low the bias lines turn stage 2 off from both sides (nb at
vss, the mirror without current), and nothing held v2. Its level came from
leakage alone, about 0.7 V at slow_cold, so ML stayed on and pulled out to
vss against the load: a disabled amplifier sank 30 uA from a 0.3 V load. At
-40 C the leakage conductances are so small that v2, n6, and with them the
output stage, left the Newton matrix nearly singular, and the solution on
every EN edge depended on pivoting luck.

**Fix.** Two long clamps in stage 2 (0.3u/0.5u): v2 to vss on enb and n6 to
vdd on EN low. ML and MP are then off and out is left to its load, as an
integrator expects of a disabled output. The operating point now converges by
gmin stepping at every corner, the run above finishes, and the enabled
circuit sees only the clamps' leakage and a fraction of a femtofarad.
