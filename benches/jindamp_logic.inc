* jindamp_logic: the calibration logic (rtl/jindamp_cal.sv, a Verilator library through d_cosim) between kit buffers

.subckt jindamp_logic vdd vss clk en cal_en heavy_load comp cal t5 t4 t3 t2 t1 t0 done hl

* input buffers: the pins load the analog side with one kit gate each
xbi_clk   clk_b        clk        vdd vss sg13g2_buf_1
xbi_en    en_b         en         vdd vss sg13g2_buf_1
xbi_calen cal_en_b     cal_en     vdd vss sg13g2_buf_1
xbi_heavy heavy_load_b heavy_load vdd vss sg13g2_buf_1
xbi_comp  comp_b       comp       vdd vss sg13g2_buf_1

* an ideal threshold at vdd/2 (the levels follow the deck's .param vdd); the kit
* buffer in front already carries the input's real delay and slope
aadc [clk_b en_b cal_en_b heavy_load_b comp_b] [clk_d en_d cal_en_d heavy_load_d comp_d] jl_adc
.model jl_adc adc_bridge (in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p)

* the search (build: make cosim); 200 ps stands for a kit flop's clock-to-Q
* (sg13g2_dfrbp_1, 0.19 to 0.25 ns at light load in its Liberty view)
acal [clk_d en_d cal_en_d heavy_load_d comp_d]
+ [cal_d t5_d t4_d t3_d t2_d t1_d t0_d done_d hl_d] jl_cal
.model jl_cal d_cosim (simulation="$ROOT/build/cosim/jindamp_cal_cosim.so"
+ delay=200p)

* 50 ps ramps, about a flop's output edge; the buffer after makes the edge the core sees
adac [cal_d t5_d t4_d t3_d t2_d t1_d t0_d done_d hl_d]
+ [cal_a t5_a t4_a t3_a t2_a t1_a t0_a done_a hl_a] jl_dac
.model jl_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p input_load=1e-15)

* output buffers: the core's switches are driven by kit gates
xbo_cal  cal  cal_a  vdd vss sg13g2_buf_1
xbo_t5   t5   t5_a   vdd vss sg13g2_buf_1
xbo_t4   t4   t4_a   vdd vss sg13g2_buf_1
xbo_t3   t3   t3_a   vdd vss sg13g2_buf_1
xbo_t2   t2   t2_a   vdd vss sg13g2_buf_1
xbo_t1   t1   t1_a   vdd vss sg13g2_buf_1
xbo_t0   t0   t0_a   vdd vss sg13g2_buf_1
xbo_done done done_a vdd vss sg13g2_buf_1
xbo_hl   hl   hl_a   vdd vss sg13g2_buf_1

.ends jindamp_logic
