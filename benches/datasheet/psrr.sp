* psrr: supply rejection of the follower and common-mode rejection of the open loop, at 1 Hz and 100 kHz

.include ../../circuits/jindamp_core.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* PSRR: the follower (10 kOhm || 100 pF to 0.3 V). out over vdd, divided by out
* over inp, is the supply ripple referred to the input: the datasheet's PSRR.
Vddf  vddf 0 dc {vdd} ac 0
Vcmf  cmf  0 0.3
Vinf  inf  cmf dc 0 ac 0
Ibf   vddf ibf 5u
Rbf   vddf ibf 10meg
Venf  enf  0 {vdd}
Vt5f  t5f  0 {vdd}
XF    vddf 0 inf outf outf ibf enf 0 0 t5f 0 0 0 0 0 compf jindamp_core
RLf   outf cmf 10k
CLf   outf cmf 100p

* CMRR: the open loop, held at the follower's operating point by a DC servo: a
* 1 GH choke from out to inn closes the loop at DC only, 1 F from inn to the
* drive opens it above ~1 uHz (at 1 Hz the fed-back fraction is 2.5e-11, the
* loop gain below 1e-6). Only the open loop separates the common-mode gain
* from 1/A, which a follower's error mixes with it. CMRR = Adm / Acm: Adm
* with ac on inp alone, Acm with the same ac on inp and on inn's capacitor.
Vddo  vddo 0 {vdd}
Vcmo  cmo  0 0.3
Vdmo  inpo cmo dc 0 ac 0
Vcco  cco  cmo dc 0 ac 0
Lsv   outo inno 1g
Csv   inno cco 1
Ibo   vddo ibo 5u
Rbo   vddo ibo 10meg
Veno  eno  0 {vdd}
Vt5o  t5o  0 {vdd}
XO    vddo 0 inpo inno outo ibo eno 0 0 t5o 0 0 0 0 0 compo jindamp_core
RLo   outo cmo 10k
CLo   outo cmo 100p

.control
set num_threads=1
save v(outf) v(outo) v(inpo) v(inno)
* run 1: ripple on vddf; run 2: ac on the follower's input
alter @vddf[acmag]=1
ac lin 1 1 1
let m = mag(v(outf))
set af_vdd_1 = $&m
ac lin 1 100k 100k
let m = mag(v(outf))
set af_vdd_100k = $&m
alter @vddf[acmag]=0
alter @vinf[acmag]=1
ac lin 1 1 1
let m = mag(v(outf))
set af_in_1 = $&m
ac lin 1 100k 100k
let m = mag(v(outf))
set af_in_100k = $&m
alter @vinf[acmag]=0
* open loop, differential: inp alone (inn held by Csv at the drive's ac ground)
alter @vdmo[acmag]=1
ac lin 1 1 1
let m = mag(v(outo)/(v(inpo) - v(inno)))
set adm_1 = $&m
ac lin 1 100k 100k
let m = mag(v(outo)/(v(inpo) - v(inno)))
set adm_100k = $&m
* common mode: the same 1 V on inp and, through Csv, on inn
alter @vcco[acmag]=1
ac lin 1 1 1
let m = mag(v(outo)/(0.5*(v(inpo) + v(inno))))
set acm_1 = $&m
ac lin 1 100k 100k
let m = mag(v(outo)/(0.5*(v(inpo) + v(inno))))
set acm_100k = $&m
* magnitudes are kept in variables, which outlive each analysis's plot
let psrr_1_db = 20*log10($af_in_1/$af_vdd_1)
let psrr_100k_db = 20*log10($af_in_100k/$af_vdd_100k)
let cmrr_1_db = 20*log10($adm_1/$acm_1)
let cmrr_100k_db = 20*log10($adm_100k/$acm_100k)
let aol_1_db = 20*log10($adm_1)
echo "psrr_1_db = $&psrr_1_db"
echo "psrr_100k_db = $&psrr_100k_db"
echo "cmrr_1_db = $&cmrr_1_db"
echo "cmrr_100k_db = $&cmrr_100k_db"
echo "aol_1_db = $&aol_1_db"
.endc
.end
