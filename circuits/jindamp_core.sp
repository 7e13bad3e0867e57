* jindamp_core: the analog level above the six leaf blocks, with the switch driver and the comparator readout as kit cells

* jindamp_core_split: the core with the wire from v1 to the second stage's
* input (M5's gate, v1g) brought out, so that the loop bench can break the
* loop there (a break that opens the Cm1 loop as well as the outer one)
.subckt jindamp_core_split vdd vss inp inn out ibias en hl cal t5 t4 t3 t2 t1 t0 comp v1 v1g
XBIAS vdd vss ibias en hl nb pb1 pbo pbx pbd xb enb jindamp_bias
XS1   vdd vss inp inn cal calb pb1 v1 d1 jindamp_stage1
XDAC  vdd vss pbd t5 t4 t3 t2 t1 t0 cal d1 v1 jindamp_trimdac
XS2   vdd vss v1g nb en enb v2 jindamp_stage2
XOUT  vdd vss v2 v1 pbo out cal calb jindamp_out
XDFC  vdd vss v2 pbx xb cal calb jindamp_dfc
* calb for the calibration switches
XICAL calb cal vdd vss sg13g2_inv_1
* comp = OR(v2, calb): in calibration v2, which is NOT out a stage early; with
* calb high its PMOS chain is off, so v2 sees only a gate and draws no current
* at mid-level. Read at out (a NAND with cal), the heavy-load mode's comparator
* waited ~1.2 us more while MP lifted 1 nF to the gate's threshold
* (doc/notes/heavy_load_comparator_extracted.md)
XCMP  comp v2 calb vdd vss sg13g2_or2_1
* wires between the blocks until the core is drawn, at ~0.2 fF/um of Metal2
* or 3 (the blocks carry their own wiring in their extracted netlists). v1 runs
* ~100 um from stage 1 to stage 2, the DAC and Cm1's plate; v2 ~150 um from
* stage 2 along the output stage (94 um wide) to the DFC block beside it; out
* ~100 um from its bus to the pin, wide for 0.5 mA. The bias lines
* get none: their gate loads are far larger, and they carry no signal.
CW1   v1  vss 20f
CW2   v2  vss 30f
CWO   out vss 50f
.ends jindamp_core_split

* jindamp_core: the drawn core (layout/jindamp_core.tcl), the blocks' instances as one
* flat list; the drawn wiring replaces the estimated loads above
.subckt jindamp_core vdd vss inp inn out ibias en hl cal t5 t4 t3 t2 t1 t0 comp
XBIAS vdd vss ibias en hl nb pb1 pbo pbx pbd xb enb jindamp_bias
XS1   vdd vss inp inn cal calb pb1 v1 d1 jindamp_stage1
XDAC  vdd vss pbd t5 t4 t3 t2 t1 t0 cal d1 v1 jindamp_trimdac
XS2   vdd vss v1 nb en enb v2 jindamp_stage2
XOUT  vdd vss v2 v1 pbo out cal calb jindamp_out
XDFC  vdd vss v2 pbx xb cal calb jindamp_dfc
XICAL calb cal vdd vss sg13g2_inv_1
XCMP  comp v2 calb vdd vss sg13g2_or2_1
.ends jindamp_core
