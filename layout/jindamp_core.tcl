# jindamp_core layout: the six drawn blocks and two kit cells, placed and wired by hand.
if {[catch {

units microns

# ---- Cells: the blocks as Magic wrote them, the kit's cells with their own layers
gds readonly false
foreach block {jindamp_bias jindamp_stage1 jindamp_trimdac jindamp_stage2 jindamp_out jindamp_dfc} {
    gds read build/layout/$block.gds
}
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
gds readonly false
load jindamp_core

# coordinates in um, rounded to the 5 nm grid
proc g {v} {format %.3f [expr {round($v*200.0)/200.0}]}
proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1,$x2)}]] [g [expr {min($y1,$y2)}]] [g [expr {max($x1,$x2)}]] [g [expr {max($y1,$y2)}]]
    paint $layer
}
# a wire of width w along x (y fixed) or along y (x fixed)
proc hw {layer x1 x2 y w} {rect $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}]}
proc vw {layer x y1 y2 w} {rect $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2}
# one cut (via1 to via4) centred on x y, with 0.3 um pads of the metals either side
proc via {n x y} {
    foreach m [list m$n m[expr {$n+1}]] {
        rect $m [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    }
    rect via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# cuts from Metal(lo) up to Metal(hi) at x y; the pads between are 0.4 um squares for
# their minimum area
proc stack {x y lo hi} {
    for {set n $lo} {$n < $hi} {incr n} {
        via $n $x $y
        if {$n > $lo} {
            rect m$n [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
        }
    }
}
# a block or kit cell with its origin at x y (orient 0, h: mirrored in x, v: in y)
proc place {cell name x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [g $x] [g $y]
    identify $name
}

# a device from the kit's generator (w is a finger's width), as the blocks draw them
proc gen {type args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type tmp {*}$args
    set def [instance list celldef tmp]
    select cell tmp
    delete
    return $def
}
proc mos {type args} {
    return [gen $type {*}$args m 1 guard 0 topc 1 botc 0 viagate 0 doports 0]
}

# ---- Placement. The DFC block shares the output stage's origin, so that M9 and M10 lie
# beside ML's and MP's rows and the two tap rings overlap on one line of contacts. The
# first stage, the second stage (flipped) and the DAC (mirrored) stand west of the output
# stage, the bias block west of the DAC.
set xs1 -126.88; set ys1 6.6
set xs2 -120.18; set ys2 -2.1
set xd -107.22;  set yd 31.23
set xb -177.88;  set yb 40.2
place jindamp_out     XOUT  0 0
place jindamp_dfc     XDFC  0 0
place jindamp_stage1  XS1   $xs1 $ys1
place jindamp_stage2  XS2   $xs2 $ys2 v
place jindamp_trimdac XDAC  $xd $yd h
place jindamp_bias    XBIAS $xb $yb h
place sg13g2_inv_1    XICAL -5.44 -12.0
place sg13g2_nand2_1  XCMP  -4.0 -12.0

# block coordinates to the core's
proc s1  {x y} {global xs1 ys1; list [expr {$xs1+$x}] [expr {$ys1+$y}]}
proc s2  {x y} {global xs2 ys2; list [expr {$xs2+$x}] [expr {$ys2-$y}]}
proc dac {x y} {global xd yd;   list [expr {$xd-$x}] [expr {$yd+$y}]}
proc bia {x y} {global xb yb;   list [expr {$xb-$x}] [expr {$yb+$y}]}

# ---- v1: stage 1's row-0 track straight east into the output stage's v1 line; down from
# the same track to stage 2's input strap; from the DAC's v1 strap down to stage 1's row-1 track
hw m3 -101.78 -91.5 13.6 0.6
lassign [s2 -15.1 3.05] xv1 yv1
stack $xv1 13.6 3 4
vw m4 $xv1 $yv1 13.6 0.3
stack $xv1 $yv1 1 4
lassign [dac 17.46 14.65] xv1d yv1d
stack $xv1d $yv1d 2 4
lassign [s1 2.2 13.49] x y
stack $x $y 3 4
vw m4 $xv1d $y $yv1d 0.3

# ---- d1: from the DAC's d1 strap down to stage 1's row-1 d1 track
lassign [dac 8.55 11.85] xd1 yd1
stack $xd1 $yd1 2 4
lassign [s1 11.11 15.69] x y
stack $x $y 3 4
vw m4 $xd1 $y $yd1 0.3

# ---- v2: stage 2's clamp drain east on Metal2 and up into the output stage's v2 line;
# from ML's gate strap at its east end over to M9's gate in the DFC block (Metal3), and
# down to the readout copy's MR
lassign [s2 17.74 1.05] x y
rect m2 [expr {$x-0.1}] [expr {$y-0.15}] -91.55 [expr {$y+0.15}]
vw m2 -91.7 [expr {$y-0.15}] 1.45 0.3
via 2 -91.7 1.3
rect m1 -4.58 1.14 -4.28 1.45
via 1 -4.43 1.3
via 2 -4.43 1.3
rect m2 -4.58 1.05 -4.28 1.55
hw m3 -4.58 1.35 1.3 0.3
via 2 1.2 1.3
via 2 -1.0 1.3
vw m2 -1.0 -5.65 1.45 0.3

# ---- The kit row: calb = NOT cal beside comp = NAND(cr, cal); rails extended west to
# their supply stacks
hw m1 -8.3 -5.44 -12.0 0.44
hw m1 -8.3 -5.44 -8.22 0.44
via 1 -4.9725 -10.315
via 1 -4.47 -9.8
hw m2 -4.62 -3.45 -9.55 0.3
# cal into the NAND's B, cr into its A, comp out of its Y on Metal3 to the pin's line
hw m2 -4.9725 -3.525 -10.315 0.3
via 1 -3.525 -10.315
via 1 -2.5 -10.315
vw m2 -2.45 -10.315 -8.35 0.3
via 2 -2.45 -8.35
via 1 -3.04 -9.0
via 2 -3.04 -9.0
rect m2 -3.19 -9.25 -2.89 -8.75
hw m3 -3.19 -1.875 -9.0 0.3

# ---- Comparator readout: MR and MRP, one ML finger's share against one MP unit from
# pbx, a copy of the output stage without its load, so that comp follows out's
# decision at full gain and does not wait for MP to slew the load
set MRC  [mos sg13_lv_nmos w 1.36 l 0.13 nf 1]
set MRPC [mos sg13_lv_pmos w 1 l 0.25 nf 1]
place $MRC  XMR  3.0 -6.45
place $MRPC XMRP 3.0 -11.5
# cr to vdd while cal is low, gate contact below: with EN low both MR and MRP are off
set MRCC [gen sg13_lv_pmos w 0.5 l 0.5 nf 1 m 1 guard 0 topc 0 botc 1 viagate 0 doports 0]
place $MRCC XMRC 6.5 -11.5
rect m1 6.35 -12.45 6.65 -11.8
via 1 6.5 -12.3
vw m2 6.5 -19.4 -12.3 0.3
rect m2 5.91 -11.7 6.21 -11.2
rect m2 6.79 -11.95 7.09 -11.2
via 2 6.94 -11.8
hw m3 3.3 6.94 -11.8 0.3
rect m1 5.96 -11.3 6.16 -9.6
box 1.0 -8.6 5.0 -4.3
sg13g2::subconn_guard_draw
rect m1 3.65 -4.6 3.95 -2.4
box 1.0 -13.4 8.0 -9.6
sg13g2::nwell_draw
# sources to their rings, the drains joined on Metal3 and west to the NAND as cr
rect m1 2.645 -8.6 2.845 -6.9
rect m1 2.585 -13.4 2.785 -11.8
via 2 3.255 -6.9
via 2 3.315 -11.8
vw m3 3.3 -11.8 -6.9 0.3
hw m3 -2.45 3.3 -8.35 0.3
# gates: v2 from its drop, pbx from its line down on Metal5
rect m1 2.87 -5.725 3.13 -5.35
via 1 3.0 -5.5
hw m2 -1.0 3.0 -5.5 0.3
rect m1 2.87 -10.955 3.13 -10.2
via 1 3.0 -10.35
hw m2 3.0 7.5 -10.35 0.3
stack 7.5 -10.35 2 5

# ---- cal and calb along the south channel (Metal2), into stage 1, the output stage,
# the DFC block and the DAC
set ycal -19.4; set ycalb -20.0
set xcal -161.5; set xcalb -162.5
hw m2 $xcal 9.0 $ycal 0.3
hw m2 $xcalb -3.45 $ycalb 0.3
# cal: the DAC's port down its own Metal3 to the pin row, on to the trunk in Metal4
lassign [dac 50.74 11.0] xdc ydc
set ypin(cal) 38.2
rect via2 [expr {$xdc-0.1}] [expr {$ydc-0.1}] [expr {$xdc+0.1}] [expr {$ydc+0.1}]
vw m3 $xdc [expr {$ypin(cal)-0.1}] [expr {$ydc+0.15}] 0.3
stack $xcal $ypin(cal) 3 4
vw m4 $xcal $ycal $ypin(cal) 0.3
stack $xcal $ycal 2 4
# stage 1's cal and calb pads
lassign [s1 -27.0 14.55] x y
stack $x $y 2 4
hw m4 $xcal $x $y 0.3
lassign [s1 -28.2 13.95] x y
stack $x $y 2 3
hw m3 $xcalb $x $y 0.3
stack $xcalb $y 3 4
vw m4 $xcalb $ycalb $y 0.3
stack $xcalb $ycalb 2 4
# the output stage: cal's Metal2 line and calb's Metal3 line brought past its west end
rect m2 -93.7 9.6 -92.0 9.9
via 2 -93.5 9.75
via 3 -93.5 9.75
rect m3 -93.7 9.55 -93.3 9.95
vw m4 -93.5 $ycal 9.9 0.3
stack -93.5 $ycal 2 4
rect m3 -92.9 9.25 -92.0 9.85
via 3 -92.6 9.55
vw m4 -92.6 $ycalb 9.7 0.3
stack -92.6 $ycalb 2 4
# the inverter: cal in, calb out down to the channel; calb to the DFC block
vw m2 -4.9725 $ycal -10.315 0.3
via 2 -3.6 -9.55
vw m3 -3.6 $ycalb -9.55 0.3
via 2 -3.6 $ycalb
via 2 -3.6 -14.0
hw m2 -3.6 5.8 -14.0 0.3
stack 5.8 -14.0 2 4
vw m4 5.8 -14.0 7.95 0.3
stack 5.8 7.95 2 4
# cal to the DFC block: Metal5 over its v2 wiring
stack 9.0 $ycal 2 5
vw m5 9.0 $ycal 15.25 0.3
stack 9.0 15.25 2 5

# ---- comp, inp, inn and out to the pin row on the south side (Metal3)
set ybot -30.5
vw m3 -2.025 $ybot -9.0 0.3
lassign [s1 -26.71 10.15] x y
via 2 $x $y
vw m3 $x $ybot $y 0.3
set xpin(inp) $x
lassign [s1 -27.73 10.15] x y
via 2 $x $y
vw m3 $x $ybot $y 0.3
set xpin(inn) $x
# out: 0.5 mA, so 3 um of Metal3 with 30 cuts from the output stage's bus, south and
# away from both capacitors
for {set i 0} {$i < 6} {incr i} {
    for {set j 0} {$j < 5} {incr j} {
        via 2 [expr {-23.75 + 0.5*$i}] [expr {5.5 + 0.5*$j}]
    }
}
rect m3 -24.0 $ybot -21.0 8.0

# ---- t5..t0 and cal: the DAC's ports down their own Metal3 and west to the pin row
set ypin(t5) 35.2; set ypin(t4) 35.7; set ypin(t3) 36.2
set ypin(t2) 36.7; set ypin(t1) 37.2; set ypin(t0) 37.7
set xwest -234.06
foreach {n lx} {t5 24.92 t4 34.58 t3 40.16 t2 43.7 t1 46.22 t0 48.23} {
    lassign [dac $lx 11.0] x y
    rect via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    rect m3 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    vw m3 $x [expr {$ypin($n)-0.1}] $y 0.2
    hw m3 $xwest [expr {$x+0.1}] $ypin($n) 0.2
}
hw m3 $xwest [expr {$xdc+0.15}] $ypin(cal) 0.2

# ---- Bias lines. Each leaves its Metal4 link by a via4 onto Metal5, east to the channel
# between the bias block and the DAC.
proc link {n ly} {
    global xb yb
    set x(ibias) 6.2; set x(pbo) 8.6; set x(pb1) 9.2; set x(pbx) 9.8; set x(pbd) 10.4
    set x(xb) 12.2; set x(enb) 12.8; set x(en) 15.8; set x(hl) 16.4; set x(nb) 17.6
    lassign [bia $x($n) $ly] lx y
    via 4 $lx $y
    return [list $lx $y]
}
# pbd: into the DAC's pb bus from its far end, on Metal3 under the array
lassign [link pbd 14.8] x y
hw m5 $x -172.8 $y 0.3
via 4 -172.8 $y
lassign [dac 19.0 19.0] x0 ypb
vw m4 -172.8 $ypb $y 0.3
via 3 -172.8 $ypb
lassign [dac 37.1 19.0] x1 ypb
hw m3 -172.95 [expr {$x1+0.15}] $ypb 0.2
# pb1: down the channel and east over stage 1 to its tail's gate
lassign [link pb1 1.8] x y
hw m5 $x -175.0 $y 0.3
lassign [s1 0 25.9] xp yp
vw m5 -175.0 $yp $y 0.3
hw m5 -175.0 $xp $yp 0.3
stack $xp $yp 2 5
# pbo, pbx, xb: up the channel, over the top of the DAC, then pbo down beside the output
# stage to its pb line and pbx, xb over the output stage's top to the DFC block
lassign [link pbo 36.0] x y
hw m5 $x -175.6 $y 0.3
via 4 -175.6 $y
vw m4 -175.6 $y 110.0 0.3
via 4 -175.6 110.0
hw m5 -175.6 -98.5 110.0 0.3
via 4 -98.5 110.0
vw m4 -98.5 19.06 110.0 0.3
via 3 -98.5 19.06
rect m3 -98.65 18.76 -92.0 19.36
lassign [link pbx 37.0] x y
hw m5 $x -176.2 $y 0.3
via 4 -176.2 $y
vw m4 -176.2 $y 124.0 0.3
# pbx comes down 7.5 um east of the output stage, clear of Cm1's plates, and turns west
# to M10's gate under the DFC block's resistor
hw m4 -176.2 7.5 124.0 0.3
vw m4 7.5 24.75 124.0 0.3
hw m4 2.75 7.5 24.75 0.3
stack 2.75 24.75 2 4
via 4 7.5 24.75
vw m5 7.5 -10.35 24.75 0.3
lassign [link xb 38.0] x y
hw m5 $x -176.8 $y 0.3
via 4 -176.8 $y
vw m4 -176.8 $y 125.0 0.3
hw m4 -176.8 11.5 125.0 0.3
vw m4 11.5 57.1 125.0 0.3
stack 11.5 57.1 2 4
# nb, en, enb: down the channel to the south, east on Metal2 and up into stage 2
foreach {n ly xc yc px py} {nb 59.2 -173.4 -17.0 13.4 3.05
                             en 44.3 -174.0 -17.6 -8.6 4.25
                             enb 29.8 -174.6 -18.2 17.2 3.95} {
    lassign [link $n $ly] x y
    hw m5 $x $xc $y 0.3
    via 4 $xc $y
    vw m4 $xc $yc $y 0.3
    stack $xc $yc 2 4
    lassign [s2 $px $py] xs ys
    hw m2 $xc $xs $yc 0.3
    stack $xs $yc 2 4
    vw m4 $xs $yc $ys 0.3
    stack $xs $ys [expr {$n eq "nb" ? 1 : 2}] 4
}
# ibias, hl and en to the pin row on the west side (Metal5)
foreach {n ly} {ibias 3.0 hl 41.0 en 44.3} {
    lassign [link $n $ly] x y
    hw m5 $xwest $x $y 0.3
    set ypin($n) $y
}

# ---- Supplies: vss on a Metal5 strap and vdd on a Metal4 strap under the blocks, each
# 3 um wide, with a branch to every block's supply and substrate ring
set yvss -24.5; set yvdd -29.0
set xeast 92.68
hw m5 $xwest $xeast $yvss 3.0
hw m4 $xwest $xeast $yvdd 3.0
# vss branches (Metal5) and the stacks at their ends
proc vssto {x y {lo 1}} {
    global yvss
    vw m5 $x $yvss $y 1.5
    stack $x $y $lo 5
}
vssto -80.0 -3.5
vssto -50.0 -3.5
vssto 40.0 -2.5
vssto -7.5 -12.0
lassign [s2 5.0 12.5] x y
vssto $x $y
lassign [s1 -15.0 -3.4] x y
vssto $x $y
# the DAC's vss rail, reached in Metal4 across pb1's Metal5
lassign [dac 51.34 7.95] x y
stack $x $y 1 4
vw m4 $x 30.0 $y 0.6
via 4 $x 30.0
vw m5 $x $yvss 30.0 1.5
# the bias block's vss link
lassign [bia 5.0 1.0] x y
vw m5 $x $yvss $y 1.5
via 4 $x $y
# vdd branches (Metal4)
proc vddto {x y {lo 1}} {
    global yvdd
    vw m4 $x $yvdd $y 1.5
    stack $x $y $lo 4
}
vddto -6.0 -8.22
vddto 4.0 -13.4
lassign [s2 -3.0 10.6] x y
vddto $x $y
lassign [s1 -23.12 19.95] x y
vddto $x $y 3
lassign [dac 62.5 19.9] x y
vddto $x $y
lassign [bia 32.0 16.5] x y
vw m4 $x $yvdd $y 0.2
vw m4 $x $yvdd [expr {$yb-1.0}] 1.5
# the output stage's vdd bus and, on Metal5, the DFC block's well ring
vddto -12.0 22.85
via 4 -12.0 22.85
hw m5 -12.0 4.8 22.85 0.6
vw m5 4.8 17.6 22.85 0.6
stack 4.8 17.6 1 5

# ---- Ports, in the subcircuit's order; then inner nets for probes
set ports [list \
    vdd  m4 $xwest [expr {$yvdd-1.5}] [expr {$xwest+2.0}] [expr {$yvdd+1.5}] \
    vss  m5 $xwest [expr {$yvss-1.5}] [expr {$xwest+2.0}] [expr {$yvss+1.5}] \
    inp  m3 [expr {$xpin(inp)-0.15}] $ybot [expr {$xpin(inp)+0.15}] [expr {$ybot+1.0}] \
    inn  m3 [expr {$xpin(inn)-0.15}] $ybot [expr {$xpin(inn)+0.15}] [expr {$ybot+1.0}] \
    out  m3 -24.0 $ybot -21.0 [expr {$ybot+1.0}] \
    ibias m5 $xwest [expr {$ypin(ibias)-0.15}] [expr {$xwest+1.0}] [expr {$ypin(ibias)+0.15}] \
    en   m5 $xwest [expr {$ypin(en)-0.15}] [expr {$xwest+1.0}] [expr {$ypin(en)+0.15}] \
    hl   m5 $xwest [expr {$ypin(hl)-0.15}] [expr {$xwest+1.0}] [expr {$ypin(hl)+0.15}] \
    cal  m3 $xwest [expr {$ypin(cal)-0.1}] [expr {$xwest+1.0}] [expr {$ypin(cal)+0.1}]]
foreach n {t5 t4 t3 t2 t1 t0} {
    lappend ports $n m3 $xwest [expr {$ypin($n)-0.1}] [expr {$xwest+1.0}] [expr {$ypin($n)+0.1}]
}
lappend ports comp m3 -2.175 $ybot -1.875 [expr {$ybot+1.0}]
foreach {name layer x1 y1 x2 y2} $ports {
    rect $layer $x1 $y1 $x2 $y2
    box [g $x1] [g $y1] [g $x2] [g $y2]
    label $name c $layer
    port make
    switch $name {
        vdd {port class inout; port use power}
        vss {port class inout; port use ground}
        out - comp {port class output; port use signal}
        default {port class input; port use signal}
    }
}
foreach {name layer x y} [list v1 m3 -96.0 13.6 v2 m2 -96.0 -3.15 d1 m4 $xd1 30.0 \
        calb m2 -60.0 $ycalb nb m2 -150.0 -17.0 pb1 m5 -150.0 32.5 pbo m4 -98.5 60.0 \
        pbx m4 7.5 100.0 pbd m3 -168.0 50.23 xb m4 11.5 100.0 enb m2 -150.0 -18.2 \
        cr m3 0.0 -8.35] {
    box [g $x] [g $y] [g $x] [g $y]
    label $name c $layer
}

file mkdir build/layout
gds write build/layout/jindamp_core.gds

# the abstract: every pin on its own metal, the rest of the drawn area an obstruction
lef write build/layout/jindamp_core.lef -hide
} err]} {
    puts stderr "jindamp_core.tcl: $err"
    exit 1
}
quit -noprompt
