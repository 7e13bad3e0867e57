# jindamp_bias layout: device rows from the kit's generators, wired through one-sided channels.
if {[catch {

units microns
load jindamp_bias

# coordinates in um, rounded to the 5 nm grid
proc g {v} {format %.3f [expr {round($v*200.0)/200.0}]}
proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1,$x2)}]] [g [expr {min($y1,$y2)}]] [g [expr {max($x1,$x2)}]] [g [expr {max($y1,$y2)}]]
    paint $layer
}
# one cut centred on x y: the lower metal a 0.3 um square (Metal1) or a 0.2 x 0.3 pad with
# its endcaps north-south (Metal2, Metal4 above via3); Metal3 pads run east-west
proc via {cut x y} {
    switch $cut {
        via1 {rect m1 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
              rect m2 [expr {$x-0.1}] [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]}
        via2 {rect m2 [expr {$x-0.1}] [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
              rect m3 [expr {$x-0.15}] [expr {$y-0.1}] [expr {$x+0.15}] [expr {$y+0.1}]}
        via3 {rect m3 [expr {$x-0.15}] [expr {$y-0.1}] [expr {$x+0.15}] [expr {$y+0.1}]
              rect m4 [expr {$x-0.1}] [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]}
    }
    rect $cut [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# a device cell from the kit's generator, one per set of arguments
proc gen {type args} {
    global cellof
    set key "$type $args"
    if {[info exists cellof($key)]} {return $cellof($key)}
    box 0 0 0 0
    magic::gencell sg13g2::$type tmp {*}$args m 1 guard 0 doports 0
    set def [instance list celldef tmp]
    select cell tmp
    delete
    set cellof($key) $def
    return $def
}

# ---- Channels: each takes the stubs of one row only, one Metal3 track a net (y of its centre).
# A row's diffusion columns go to the channel on one side, its gates to the other.
set TP 0.55
proc chan {name y0 nets} {
    global trk TP
    set y $y0
    foreach n $nets {set trk($name,$n) $y; set y [expr {$y+$TP}]}
}
chan C0  1.0   {pbx pb1 ibias pbo kd}
chan C1a 8.75  {ibias vss gh gn}
chan C1b 10.95 {vss gh gn}
chan C2a 13.95 {det pbd vss}
chan C2b 15.6  {det vdd}
chan C3a 23.4  {pbd}
chan C3b 23.95 {vdd nh ph pb1 pbx xb pbo pbd enb hlb q qb kg}
chan C4a 36.8  {vdd pb1 pbx pbo hlb en hl qb enb det q}
chan C4b 42.85 {nh hl hlb enb kg en qb det q}
chan C5a 50.05 {nh vss nbs ibias gn gh pbd kd det enb hlb q qb kg}
chan C5b 57.75 {xb nbs nb}
set trk(C0,vss) ring
# stub x extents of each track
proc use {ch n x} {
    global lo hi
    if {![info exists lo($ch,$n)] || $x < $lo($ch,$n)} {set lo($ch,$n) $x}
    if {![info exists hi($ch,$n)] || $x > $hi($ch,$n)} {set hi($ch,$n) $x}
}
# a Metal2 stub from a via1 at x y to the net's track in channel ch
proc stub {ch n x y} {
    global trk
    via via1 $x $y
    set yt $trk($ch,$n)
    if {$yt eq "ring"} {
        rect m2 [expr {$x-0.1}] 0 [expr {$x+0.1}] $y
        via via1 $x 0
        return
    }
    rect m2 [expr {$x-0.1}] $yt [expr {$x+0.1}] $y
    via via2 $x $yt
    use $ch $n $x
}

# ---- A group: nf fingers of w/l in one diffusion, origin x y, orient 0 (gates up) or v
# (gates down). cols lists the nf+1 diffusion columns' nets, gates the nf gates' nets
# ("-": no stub, an inner node of a series stack or a gate joined by the strap).
proc grp {type w l nf x y orient cols gates colch gatech {conn 0}} {
    set def [gen $type w $w l $l nf $nf conn_gates $conn topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
    getcell $def $orient child 0 0 parent [g $x] [g $y]
    set s [expr {$orient eq "v" ? -1 : 1}]
    set p [expr {$l + 0.38}]
    set at [expr {$w/2.0 - 0.095}]
    set ab [expr {-$w/2.0 - 0.095}]
    # column vias low on the column, clear of the gate pads
    set yv [expr {$y + $s*min($ab+0.15, $at-0.2)}]
    set j 0
    foreach n $cols {
        set xd [expr {$x + ($j - $nf/2.0)*$p}]
        incr j
        if {$n eq "-"} continue
        stub $colch $n $xd $yv
    }
    # gates: a Metal1 pad over the contact row, for the via's area
    set yg [expr {$y + $s*($at+0.305)}]
    set i 0
    foreach n $gates {
        set xg [expr {$x + ($i - ($nf-1)/2.0)*$p}]
        incr i
        if {$n eq "-"} continue
        rect m1 [expr {$xg-0.15}] [expr {$y+$s*($at+0.14)}] [expr {$xg+0.15}] [expr {$y+$s*($at+0.47)}]
        stub $gatech $n $xg $yg
    }
}

# ---- Row A: the 4u/2u NMOS mirrors on a 2.38 um grid; XMB0 beside XMN1, pb1's mode leg
# (eight in series) on XMN1's drain; one-finger dummies on their own diffusion.
set X0 2.0
set G 2.38
set yA 5.9
set N {sg13_lv_nmos}
set P {sg13_lv_pmos}
grp $N 4 2 1 $X0 $yA 0 {vss vss} {vss} C0 C1a
grp $N 4 2 2 [expr {$X0+2.5*$G}] $yA 0 {kd vss pbo} {ibias ibias} C0 C1a
grp $N 4 2 11 [expr {$X0+10*$G}] $yA 0 {ibias vss pb1 - - - - - - - vss pbx} \
    {ibias gn gh gh gh gh gh gh gh gh ibias} C0 C1a
grp $N 4 2 1 [expr {$X0+17*$G}] $yA 0 {vss vss} {vss} C0 C1a

# ---- Row B, gates down: the 0.5u/2u devices in one diffusion, vss at both ends for the
# dummies. XMN4 and its leg (three in series), then the detector's sink XMS4..XMS1 from
# vss to det and its leg of twelve from det back to vss.
set yB 13.15
grp $N 0.5 2 22 [expr {$X0+$G/2+10.5*$G}] $yB v \
    {vss vss pbd - - vss - - - det - - - - - - - - - - - vss vss} \
    {vss gn gh gh gh gn gn gn gn gh gh gh gh gh gh gh gh gh gh gh gh vss} C2a C1b

# ---- Detector XMDT: four rows of four 0.5u/5u fingers (det vdd det vdd det), above
# row B; the rows' columns and gates meet on Metal2 lines down to C2b and up to C3a.
set xD [expr {$X0+$G/2+10.5*$G}]
foreach yr {17.1 18.55 20.0 21.45} {
    grp $P 0.5 5 4 $xD $yr 0 {det vdd det vdd det} {pbd - - -} C2b C3a 1
}

# ---- P row: the PMOS diodes with their dummies, then the mode switch, the pull-ups and
# the logic's PMOS. Groups are placed left to right, 0.7 um apart.
set yP 33.25
set xc [expr {$X0-0.3}]
proc row {y orient colch gatech items} {
    global xc
    foreach {type w l nf cols gates} $items {
        set half [expr {$nf*($l+0.38)/2.0 + 0.15}]
        set xc [expr {$xc + $half}]
        grp $type $w $l $nf $xc $y $orient $cols $gates $colch $gatech
        set xc [expr {$xc + $half + 0.7}]
    }
}
row $yP 0 C3b C4a [list \
    $P 4 1 1 {vdd vdd} {vdd} \
    $P 4 1 1 {nh ph} {pb1} \
    $P 4 1 2 {pb1 vdd vdd} {pb1 vdd} \
    $P 1 0.25 1 {vdd vdd} {vdd} \
    $P 1 0.25 4 {pbx vdd xb vdd pbo} {pbx pbx pbx pbo} \
    $P 1 0.25 1 {vdd vdd} {vdd} \
    $P 2 0.13 1 {ph vdd} {hlb} \
    $P 0.5 0.13 2 {pb1 vdd pbo} {en en} \
    $P 0.5 0.13 2 {pbx vdd pbd} {en en} \
    $P 0.5 0.13 2 {enb vdd hlb} {en hl} \
    $P 0.5 0.13 4 {q - vdd - qb} {qb enb det q} \
    $P 0.5 0.13 3 {vdd - - kg} {q enb det}]

# ---- N row, gates down: XMNH, the mode switches, XMEN, the kick switch XMKW, and the
# logic's NMOS (inverters, latch and NOR in one diffusion of eight).
set yN 48.8
set xc [expr {$X0-0.3}]
row $yN v C5a C4b [list \
    $N 1.4 2 1 {nh vss} {nh} \
    $N 0.5 0.13 2 {nh nbs ibias} {hl hlb} \
    $N 0.5 0.13 2 {gn ibias gh} {hlb hl} \
    $N 1 0.13 1 {ibias vss} {enb} \
    $N 1 0.13 1 {pbd kd} {kg} \
    $N 0.3 0.13 2 {det vss gn} {enb hl} \
    $N 0.3 0.13 2 {enb vss gh} {en hlb} \
    $N 0.3 0.13 8 {hlb vss q vss qb vss kg vss kg} {hl enb qb det q q enb det}]

# ---- Resistors, turned to run east-west: XRXB as three 21u bars in series (xb, then
# up and back, vss at the top ring), XRNB (19u) to its right.
set RX [gen rppd w 0.5 l 21 bar 0]
set RN [gen rppd w 0.5 l 19 bar 0]
set xr [expr {$X0+11}]
set hx 10.74
foreach yr {59.6 61.1 62.6} {
    getcell $RX 90 child 0 0 parent [g $xr] [g $yr]
}
set xa [expr {$xr-$hx}]; set xb [expr {$xr+$hx}]
rect m2 [expr {$xa-0.1}] $trk(C5b,xb) [expr {$xa+0.1}] 59.6
via via2 $xa $trk(C5b,xb)
use C5b xb $xa
rect m2 [expr {$xb-0.1}] 59.6 [expr {$xb+0.1}] 61.1
rect m2 [expr {$xa-0.1}] 61.1 [expr {$xa+0.1}] 62.6
set H 64.0
rect m2 [expr {$xb-0.1}] 62.6 [expr {$xb+0.1}] $H
via via1 $xb $H
set xn [expr {$xb+1.52+9.74}]
getcell $RN 90 child 0 0 parent [g $xn] 59.6
foreach x [list [expr {$xn-9.74}] [expr {$xn+9.74}]] n {nbs nb} {
    rect m2 [expr {$x-0.1}] $trk(C5b,$n) [expr {$x+0.1}] 59.6
    via via2 $x $trk(C5b,$n)
    use C5b $n $x
}

# ---- N-well over the detector and the P row, with a tie row above each
set W 56.0
rect nwell 0.7 16.3 [expr {$W-0.7}] 36.8
foreach y {22.7 36.2} {
    rect nsd 1.1 [expr {$y-0.15}] [expr {$W-1.1}] [expr {$y+0.15}]
    rect m1 1.1 [expr {$y-0.13}] [expr {$W-1.1}] [expr {$y+0.13}]
    rect nsc 1.17 [expr {$y-0.08}] [expr {$W-1.17}] [expr {$y+0.08}]
}

# ---- Links: one Metal4 line a net over the rows, with a via3 on each of its tracks;
# vss also drops to the tap ring at both ends (between row A's vss columns) and vdd to
# both tie rows (east of the P row's gate stubs).
set links {vss 3.0 vdd 30.0}
set x 4.2
foreach n {ibias gn gh kd pbo pb1 pbx pbd det nh xb enb hlb q qb kg en hl nbs nb} {
    lappend links $n $x
    set x [expr {$x+0.6}]
}
foreach {n x} $links {
    set x [expr {$X0+$x}]
    set ys {}
    foreach key [array names lo *,$n] {
        set ch [lindex [split $key ,] 0]
        set y $trk($ch,$n)
        lappend ys $y
        set lo($key) [expr {min($lo($key),$x)}]
        set hi($key) [expr {max($hi($key),$x)}]
        via via3 $x $y
    }
    set lx($n) $x
    set ly($n) [tcl::mathfunc::min {*}$ys]
    # at least 0.75 um long, for Metal4's area
    set y1 [expr {max([tcl::mathfunc::max {*}$ys], $ly($n)+0.75)}]
    rect m4 [expr {$x-0.1}] [expr {$ly($n)-0.15}] [expr {$x+0.1}] [expr {$y1+0.15}]
}
foreach key [array names lo] {
    set y $trk([lindex [split $key ,] 0],[lindex [split $key ,] 1])
    # a track with a single stub still spans 0.75 um, for Metal3's area
    set x2 [expr {max($hi($key), $lo($key)+0.45)}]
    rect m3 [expr {$lo($key)-0.15}] [expr {$y-0.1}] [expr {$x2+0.15}] [expr {$y+0.1}]
}
# a via stack from Metal1 to Metal4, its middle pads 0.4 um square for their area
proc stack {x y} {
    via via1 $x $y
    via via2 $x $y
    via via3 $x $y
    rect m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
foreach y [list 0 $H] {stack $lx(vss) $y}
rect m4 [expr {$lx(vss)-0.1}] 0 [expr {$lx(vss)+0.1}] $H
foreach y {22.7 36.2} {stack $lx(vdd) $y}
rect m4 [expr {$lx(vdd)-0.1}] $trk(C2b,vdd) [expr {$lx(vdd)+0.1}] $trk(C4a,vdd)

# ---- Substrate tap ring (vss) round the block
box 0 0 $W $H
sg13g2::subconn_guard_draw

# ---- Ports, in the subcircuit's order, on the Metal4 links; then inner nets for probes
set k 0
foreach n {vdd vss ibias en hl nb pb1 pbo pbx pbd xb enb gn gh det kd nh nbs q kg} {
    set x $lx($n)
    set y [expr {$ly($n)+0.05}]
    if {$n eq "vss"} {set y 4.0}
    box [g [expr {$x-0.1}]] [g $y] [g [expr {$x+0.1}]] [g [expr {$y+0.1}]]
    label $n c m4
    if {[incr k] <= 12} {port make}
}

file mkdir build/layout
gds write build/layout/jindamp_bias.gds
} err]} {
    puts stderr "jindamp_bias.tcl: $err"
    exit 1
}
quit -noprompt
