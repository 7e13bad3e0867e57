* jindamp: the whole circuit as the benches use it, the analog core and the calibration logic

.include ../circuits/jindamp_core.sp
.include jindamp_logic.inc

.subckt jindamp vdd vss inp inn out ibias en clk cal_en heavy_load done t5 t4 t3 t2 t1 t0
XCORE vdd vss inp inn out ibias en hl cal t5 t4 t3 t2 t1 t0 comp jindamp_core
XLOG  vdd vss clk en cal_en heavy_load comp cal t5 t4 t3 t2 t1 t0 done hl jindamp_logic
.ends jindamp
