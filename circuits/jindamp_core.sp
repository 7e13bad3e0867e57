* jindamp_core: the analog level above the six leaf blocks, with the switch driver and the comparator readout as kit cells

* drawn by layout/jindamp_core.tcl. The loop bench's copy
* with M5's gate brought out, jindamp_core_split, is made from the extracted core
* (make pex, layout/split.py)
.subckt jindamp_core vdd vss inp inn out ibias en hl cal t5 t4 t3 t2 t1 t0 comp
XBIAS vdd vss ibias en hl nb pb1 pbo pbx pbd xb enb jindamp_bias
XS1   vdd vss inp inn cal calb pb1 v1 d1 jindamp_stage1
XDAC  vdd vss pbd t5 t4 t3 t2 t1 t0 cal d1 v1 jindamp_trimdac
XS2   vdd vss v1 nb en enb v2 jindamp_stage2
XOUT  vdd vss v2 v1 pbo out cal calb jindamp_out
XDFC  vdd vss v2 pbx xb cal calb jindamp_dfc
XICAL calb cal vdd vss sg13g2_inv_1
* comp = OR(v2, calb): in calibration v2, which is NOT out a stage early; with
* calb high its PMOS chain is off, so v2 sees only a gate and draws no current
* at mid-level. Read at out (a NAND with cal), the heavy-load mode's comparator
* waited ~1.2 us more while MP lifted 1 nF to the gate's threshold
* (doc/notes/heavy_load_comparator_extracted.md)
XCMP  comp v2 calb vdd vss sg13g2_or2_1
.ends jindamp_core
