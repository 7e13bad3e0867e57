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
* comparator readout: one ML finger's share (1.36u of 114u, for 84 MP units)
* against one MP unit from pbx, a copy of the output stage without its load.
* comp = NAND(cr, cal) is NOT out in calibration at the output stage's full gain,
* without waiting for MP to lift the load (1.2 us into 1 nF at slow_cold), and 1
* with cal low, when the NAND's pull-down is off. Read at v2 instead, the
* decision lacked the last stage's gain and stuck at the hot, fast corners
* (doc/notes/heavy_load_comparator_extracted.md)
XMR   cr v2 vss vss sg13_lv_nmos w=1.36u l=0.13u
XMRP  cr pbx vdd vdd sg13_lv_pmos w=1u l=0.25u
* cr to vdd while cal is low: with EN low both MR and MRP are off, and cr would float
XMRC  cr cal vdd vdd sg13_lv_pmos w=0.5u l=0.5u
XCMP  comp cr cal vdd vss sg13g2_nand2_1
.ends jindamp_core
