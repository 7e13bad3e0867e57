# constraint.sdc: timing constraints of jindamp_cal (1 MHz clock, 5% derate).
current_design jindamp_cal

# the microcontroller's 1 MHz clock, in ns
set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]

# on-chip variation: 5% on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load as at the analog core's edge: a buffer of drive 4 into each input,
# 10 fF of DAC and switch gates and wire on each output.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# en, cal_en and comp have no phase relation to clk, so their budgets bound only the
# path from the pin to the registers. -min 0 takes each as changing right at an edge.
#  comp: sampled at the edge that ends a bit's periods (two, or K with hl); whether the
#        comparator settles by then is checked in the logic's testbench, not here.
#  cal_en, heavy_load: the microcontroller's settings, read once when the synchronised
#      en rises.
#  en: reaches only the registers' asynchronous clears; half a period bounds its
#      recovery path.
set inputs [get_ports {en cal_en heavy_load comp}]
set_input_delay -clock clk -max [expr {0.5 * $clk_period}] $inputs
set_input_delay -clock clk -min 0 $inputs

# en rises at any time: its removal checks at the clears are not timed. The release
# enters the logic through the two-flop synchroniser; until its second stage rises,
# every other register's D equals its cleared value, so a late release changes nothing.
set_false_path -hold -from [get_ports en]

# trim, cal and done set DAC currents and switches in the analog core, which settle over
# the following periods; a tenth of the period keeps their edges near the clock's.
set_output_delay -clock clk -max [expr {0.1 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
