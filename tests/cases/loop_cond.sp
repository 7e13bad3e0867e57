* Two Tian probes on two ideal loops, the in probe's loop conditionally stable (test deck for the loop post scripts)
* Probe "in" (v1 -> v1g): v1 = -T(s) v1g with
*   T = ain (1 + s/wz)^2 / ((1 + s/wp1)^3 (1 + s/(kz wz))^2 (1 + s/wp2)^2).
* With ain=3000 fp1=1k fz=10k fp2=200k kz=1000 the phase lies beyond -180 deg
* from 2.66 to 6.92 kHz, where |T| falls from 42.9 to 22.2 dB; |T| crosses
* 0 dB at 32.0 kHz with 42.1 deg, and the phase passes -180 deg again at
* 175 kHz, 20.3 dB below 0 dB. ain=100 puts the 0 dB crossing inside the band.
* Probe "out" (out -> fb), a loop of its own:
*   aout / ((1 + s/wo1)(1 + s/wo2)(1 + s/wo3)), 0.953 MHz with 70.6 deg, 30.4 dB.
* Files and vectors as the loop post script expects them.
.param ain=3000 fp1=1k fz=10k fp2=200k kz=1000
.param aout=1e4 fo1=100 fo2=3Meg fo3=30Meg twopi=6.283185307179586

* in: gain, three poles, two lead-lag sections, two poles
Vtpi v1 v1g dc 0 ac 0
Itpi 0 v1g dc 0 ac 0
E1    x1 0 v1g 0 {-ain}
R1    x1 p1 1k
C1    p1 0 {1/(twopi*fp1*1k)}
E2    x2 0 p1 0 1
R2    x2 p2 1k
C2    p2 0 {1/(twopi*fp1*1k)}
E3    x3 0 p2 0 1
R3    x3 p3 1k
C3    p3 0 {1/(twopi*fp1*1k)}
* each lead-lag: (kz-1) kOhm || C over 1 kOhm is (1 + s/wz)/(1 + s/(kz wz))/kz
E4    x4 0 p3 0 1
R4    x4 z4 {(kz-1)*1k}
C4    x4 z4 {1/(twopi*fz*(kz-1)*1k)}
R4g   z4 0 1k
E5    x5 0 z4 0 {kz}
R5    x5 z5 {(kz-1)*1k}
C5    x5 z5 {1/(twopi*fz*(kz-1)*1k)}
R5g   z5 0 1k
E6    x6 0 z5 0 {kz}
R6    x6 p6 1k
C6    p6 0 {1/(twopi*fp2*1k)}
E7    x7 0 p6 0 1
R7    x7 p7 1k
C7    p7 0 {1/(twopi*fp2*1k)}
E8    v1 0 p7 0 1

* out: gain and three poles
Vtpo out fb dc 0 ac 0
Itpo 0 fb dc 0 ac 0
Eo1   y1 0 fb 0 {-aout}
Ro1   y1 q1 1k
Co1   q1 0 {1/(twopi*fo1*1k)}
Eo2   y2 0 q1 0 1
Ro2   y2 q2 1k
Co2   q2 0 {1/(twopi*fo2*1k)}
Eo3   y3 0 q2 0 1
Ro3   y3 q3 1k
Co3   q3 0 {1/(twopi*fo3*1k)}
Eo4   out 0 q3 0 1

.control
set num_threads=1
alter vtpo acmag=1
ac dec 100 1 1G
write loop_out_v.raw v(fb) i(vtpo)
alter vtpo acmag=0
alter itpo acmag=1
ac dec 100 1 1G
write loop_out_i.raw v(fb) i(vtpo)
alter itpo acmag=0
alter vtpi acmag=1
ac dec 100 1 1G
write loop_in_v.raw v(v1g) i(vtpi)
alter vtpi acmag=0
alter itpi acmag=1
ac dec 100 1 1G
write loop_in_i.raw v(v1g) i(vtpi)
.endc
.end
