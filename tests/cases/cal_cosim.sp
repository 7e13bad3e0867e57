* cal_cosim: the calibration search co-simulated at its analog boundary.
*
* jindamp_logic (benches/jindamp_logic.inc, with its kit buffers) runs the
* SystemVerilog search through d_cosim; a behavioural comparator closes the loop
* from the analog trim pins:  comp = 1 iff code > X,  code = sum t_k 2^k.
* code is an integer once the pins settle, so code > X is the same as
* code > floor(X) + 0.5: the smooth comparator below switches there, half an LSB
* away from every code (also for integer X).
*
* Run by tests/test_cal_cosim.py, which substitutes $ROOT (the project root),
* the two thresholds and writes a .spiceinit with the kit's OSDI models.
*
* Timeline (clk: 1 MHz, rising edges at 0.5 us + n us; cal_en and heavy_load
* are read at the third of them after en rises):
*   0      en low, cal_en high           reset at time zero: trim 100000
*   1u     heavy_load high until 2.5u    not read while en is low: hl stays low
*   5.3u   en rises                      search 1 against xa
*   32.1u  en falls between clk edges    asynchronous reset
*   40.52u en rises 20 ns after a clk     search 2 against xb (threshold moved at 38u);
*          edge: nearly a whole period to the first edge that sees en, so done
*          comes close to the 17-period limit
*   62.05u en falls; 63u cal_en falls
*   66.2u  en rises, cal_en low          no search: trim stays 100000
*   81.2u  clk stops (low)
*   83.1u  en falls                      reset without any clk edge
*   84u    cal_en rises; 86.3u en rises  no clk: done must never rise (until 100u)
*   100.1u en falls; 101.2u clk restarts (low); threshold back to xa at 101u
*   102u   heavy_load rises
*   103.3u en rises                      search 3 against xa in the heavy-load mode;
*                                        hl rises at the edge of 105.5u
*   125u   heavy_load falls              ignored until en falls: hl stays high
*   170u   en falls                      hl low at once; threshold to xb at 171u
*   172.3u en and heavy_load rise        search 4 against xb in the heavy-load mode,
*          together                      read at the edge of 174.5u
*   235u   en falls                      hl low at once
*   240u   end

.param vdd=1.2
.param xa=17.3
.param xb=45.9
.param tha={floor(xa)+0.5}
.param thb={floor(xb)+0.5}

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/jindamp_logic.inc

vdd vdd 0 {vdd}

* 1 MHz clock with 2 ns edges, through 1 kOhm into the buffer's gate; stopped
* from 81.2 to 101.2 us while low
vclk   clk_raw 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
bclk   clk_src 0 v = (time < 81.2u || time > 101.2u) ? v(clk_raw) : 0
rclk   clk_src clk 1k

ven    en 0 pwl(0 0 5.3u 0 5.302u {vdd} 32.1u {vdd} 32.102u 0
+               40.52u 0 40.522u {vdd} 62.05u {vdd} 62.052u 0
+               66.2u 0 66.202u {vdd} 83.1u {vdd} 83.102u 0
+               86.3u 0 86.302u {vdd} 100.1u {vdd} 100.102u 0
+               103.3u 0 103.302u {vdd} 170u {vdd} 170.002u 0
+               172.3u 0 172.302u {vdd} 235u {vdd} 235.002u 0)
vcalen cal_en 0 pwl(0 {vdd} 63u {vdd} 63.002u 0 84u 0 84.002u {vdd})
vheavy heavy_load 0 pwl(0 0 1u 0 1.002u {vdd} 2.5u {vdd} 2.502u 0
+                       102u 0 102.002u {vdd} 125u {vdd} 125.002u 0
+                       172.3u 0 172.302u {vdd})

* behavioural comparator: code from the analog trim pins
bcode  code 0 v = (32*v(t5) + 16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0)) / {vdd}
vth    th 0 pwl(0 {tha} 38u {tha} 38.01u {thb} 101u {thb} 101.01u {tha}
+               171u {tha} 171.01u {thb})
bcomp  comp 0 v = {vdd} * 0.5 * (1 + tanh(20 * (v(code) - v(th))))

xlogic vdd 0 clk en cal_en heavy_load comp cal t5 t4 t3 t2 t1 t0 done hl jindamp_logic

.control
tran 20n 240u
meas tran t_en1   when v(en)=0.6 rise=1
meas tran t_done1 when v(done)=0.6 rise=1
meas tran t_en2   when v(en)=0.6 rise=2
meas tran t_done2 when v(done)=0.6 rise=2
meas tran t_en3   when v(en)=0.6 rise=3
meas tran t_done3 when v(done)=0.6 rise=3
meas tran code1   find v(code) at=30u
meas tran code2   find v(code) at=60u
meas tran code3   find v(code) at=80u
meas tran t_en5   when v(en)=0.6 rise=5
meas tran t_done4 when v(done)=0.6 rise=4
meas tran code4   find v(code) at=168u
meas tran t_en6   when v(en)=0.6 rise=6
meas tran t_done5 when v(done)=0.6 rise=5
meas tran code5   find v(code) at=233u
write cal_cosim.raw v(clk) v(en) v(cal_en) v(heavy_load) v(comp) v(cal) v(done) v(hl)
+ v(code) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc

.end
