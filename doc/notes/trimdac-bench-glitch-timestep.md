# Trim DAC bench: edge charge and settling read wrongly

**Failure.** The first transient in the trim DAC bench reported 0.42 fC of
edge charge into v1 for the 100000 -> 011111 edge, where a run with 0.2 ns steps
gave 0.60 fC. Its settle_ns read 2000 ns.

**Cause.** With a 10 ns print step and no maximum step, ngspice took steps of
up to 10 ns away from the PWL breakpoints, and the integral of the source
current missed part of the switching spike, which comes a few ns after the
breakpoint once the kit buffers and the block's inverters have switched. The
settling measure, `when ... fall=last` over the whole run, found the next
edge instead of the one it was meant to time.

**Fix.** The transient now runs with a 1 ns maximum step (2.5 us in all, about
2,500 points; charge within 5 % of the 0.2 ns run), and the settling measure
is limited to the window after its own edge (`from`/`to`).
