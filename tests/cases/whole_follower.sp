* Whole-bench stand-in from ideal sources (test deck for meas.whole)
* Known answers, with k = follower gain and offs = input-referred offset:
*   phase 1 (untrimmed, code 100000): out - inp = offs1 - (1-k)*0.3 V
*   calibration: done rises tcal after the second en rise; out - inp there =
*   offs2 - (1-k)*0.3 V; code = 100110 (38) at done; one microsecond later
*   out - inp = offs3 - (1-k)*0.3 V; cal (node xj.cal) falls 2 us before
*   done, where out = k*0.3 V + offs1
*   rest: supply draws iq from tiq (done + 0.3 us) to tmove, other currents
*   before and after
*   en_on=0 / done_on=0 hold en / done low (stuck signals)
*   step 0.2 -> 0.4 V: out follows inp through one RC of time constant tau,
*   so it enters the 1 % band tau*ln(100*k) after the step's midpoint
.param vdd=1.2 tr=2n
.param ten1=1u tdone1=3u tfall=6u tcalen=6.5u ten2=7u tcal=4.25u
.param toffs=9.5u offs1=0.52m offs2=0.27m offs3=0.18m k=0.9995 tau=0.5u
.param cal_on=1
.param iq=0.85m ical=1.6m istep=2.3m tiq=11.55u
.param en_on=1 done_on=1
.param tmove=14u tstep=20u vlo=0.2 vhi=0.4

Vdd   vdd 0 dc {vdd}
Iload vdd 0 pwl(0 {ical} {tiq} {ical} {tiq+10n} {iq}
+                {tmove} {iq} {tmove+10n} {istep})

Ven   en 0 pwl(0 0 {ten1} 0 {ten1+tr} {vdd*en_on} {tfall} {vdd*en_on}
+              {tfall+tr} 0 {ten2} 0 {ten2+tr} {vdd*en_on})
Vcal  cal_en 0 pwl(0 0 {tcalen} 0 {tcalen+tr} {vdd})
Vdone done 0 pwl(0 0 {tdone1} 0 {tdone1+tr} {vdd*done_on} {tfall} {vdd*done_on}
+                {tfall+tr} 0 {ten2+tcal} 0 {ten2+tcal+tr} {vdd*done_on})

* trim code: 100000 untrimmed; a successive-approximation walk; 100110 at 10u
Vt5 t5 0 dc {vdd}
Vt4 t4 0 pwl(0 0 7.5u 0 {7.5u+tr} {vdd} 8u {vdd} {8u+tr} 0)
Vt3 t3 0 pwl(0 0 8u 0 {8u+tr} {vdd} 8.5u {vdd} {8.5u+tr} 0)
Vt2 t2 0 pwl(0 0 8.5u 0 {8.5u+tr} {vdd})
Vt1 t1 0 pwl(0 0 9u 0 {9u+tr} {vdd})
Vt0 t0 0 pwl(0 0 9.5u 0 {9.5u+tr} {vdd} 10u {vdd} {10u+tr} 0)

Vinp  inp 0 pwl(0 0.3 {tmove} 0.3 {tmove+50n} {vlo} {tstep} {vlo}
+               {tstep+10n} {vhi})
Voffs offs 0 pwl(0 {offs1} {toffs} {offs1} {toffs+10n} {offs2}
+                {ten2+tcal+0.5u} {offs2} {ten2+tcal+0.5u+10n} {offs3})
Vxcal xj.cal 0 pwl(0 0 {ten2+2u} 0 {ten2+2u+tr} {vdd} {ten2+tcal-2u} {vdd}
+                  {ten2+tcal-2u+tr} {vdd*(1-cal_on)})
Erc   rcin 0 inp 0 1
Rrc   rcin rc 1k
Crc   rc 0 {tau/1k}
Bout  out 0 v = {k}*v(rc) + v(offs)

.control
set num_threads=1
tran 2n 30u 0 5n
write whole.raw v(en) v(cal_en) v(done) v(inp) v(out) i(vdd) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(xj.cal)
.endc
.end
