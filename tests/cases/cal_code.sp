* Trim bits against a 1 MHz clock (test deck for the calibration plot's held code)
* CLK as benches/whole.sp drives it: rising edges at 0.5 us + k us, 1 ns edges,
* so the midpoint crossings are 0.5005, 1.5005, ... 4.5005 us. The code is 32
* (100000) until the edge at 2.5 us, where t4 rises and t5 falls 10 ps later:
* 48 (110000) for 10 ps, then 16 (010000). t3 rises at the edge at 3.5 us: 24.
.param vdd=1.2
Vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
Vt5  t5  0 pwl(0 {vdd} 2.50051u {vdd} 2.500512u 0)
Vt4  t4  0 pwl(0 0 2.5005u 0 2.500502u {vdd})
Vt3  t3  0 pwl(0 0 3.5005u 0 3.500502u {vdd})
Vt2  t2  0 0
Vt1  t1  0 0
Vt0  t0  0 0
R5   t5  0 1k
R4   t4  0 1k
R3   t3  0 1k
R2   t2  0 1k
R1   t1  0 1k
R0   t0  0 1k
Rc   clk 0 1k

.control
set num_threads=1
tran 1n 5u 0 20n
write cal_code.raw v(clk) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
write cal_code_noclk.raw v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc
.end
