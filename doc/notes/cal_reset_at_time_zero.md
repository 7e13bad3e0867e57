# Calibration logic: trim read 000000 until the first clk edge

**Seen.** In the co-simulation (benches/jindamp_logic.inc, en held low from time
zero), the trim pins read 000000 from 0 to 0.5 us, and only went to the reset
code 100000 on the first rising clk edge. With no clk at all they would have
stayed at 000000, while the specification asks for mid-scale whenever en is low.

**Cause.** The reset is the usual asynchronous one,
`always_ff @(posedge clk or negedge en) if (!en) ...`. Verilator is two-state:
every variable starts at 0 and en starts at 0, so no negedge of en ever happens
at time zero. An event-driven simulator sees en go from X to 0 and fires the
reset; silicon flops are reset by the level. Verilator fired the block only on
the first clk edge, where `!en` then applied the reset.

**Fix.** `make cosim` passes `--x-initial-edge` to Verilator (through vlnggen):
the first evaluation fires the block's triggers once, like the X-to-0 edge, and
the flops take their reset values at time zero. The RTL is unchanged; every
output still comes straight from a flop (trim[5] from a flop with asynchronous
set). tests/test_cal_cosim.py checks the code at 50 ns, before any clk edge,
and the reset with the clock stopped.
