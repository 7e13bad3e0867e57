# jindamp_out layout: output devices, Miller capacitor and its switches from the kit's generators, wired by hand.
if {[catch {

units microns
load jindamp_out

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
# one cut centred on x y with 0.3 um pads of the metals either side; via5 (TopVia1)
# takes a 0.62 box for its 0.42 cut, with 1.2 um of Metal5 and 2 um of TopMetal1
proc via {cut x y} {
    if {$cut eq "via5"} {
        rect m5 [expr {$x-0.6}] [expr {$y-0.6}] [expr {$x+0.6}] [expr {$y+0.6}]
        rect m6 [expr {$x-1.0}] [expr {$y-1.0}] [expr {$x+1.0}] [expr {$y+1.0}]
        rect via5 [expr {$x-0.31}] [expr {$y-0.31}] [expr {$x+0.31}] [expr {$y+0.31}]
        return
    }
    set n [string index $cut end]
    foreach m [list m$n m[expr {$n+1}]] {
        rect $m [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    }
    rect $cut [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# a via stack from Metal1 (or the given metal) up to Metal(top) at x y; the stacked pads
# are 0.3 x 0.5 for Metal2 and Metal3 minimum area
proc stack {x y top {from 1}} {
    for {set n $from} {$n < $top} {incr n} {
        via via$n $x $y
        if {$n > $from} {
            rect m$n [expr {$x-0.15}] [expr {$y-0.25}] [expr {$x+0.15}] [expr {$y+0.25}]
        }
    }
}
# a device cell from the kit's generator (w is a finger's width)
proc gen {type args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type tmp {*}$args guard 0 viagate 0 doports 0
    set def [instance list celldef tmp]
    select cell tmp
    delete
    return $def
}
# a copy of a device with its origin (the generated cell's centre) at x y; orient 0 or v (flipped)
proc dev {name def x y {orient 0}} {
    getcell $def $orient child 0 0 parent $x $y
    identify $name
}

# Cells. With the gate contacts on one side the diffusion sits 0.095 um off the cell's
# centre, away from them. Finger pitch 0.51 at L 0.13, 0.63 at L 0.25; the generator's
# drain vias (viadrn) land on the odd columns from the west, its source vias on the even.
set NL [gen sg13_lv_nmos w 2 l 0.13 nf 57 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 100]  ;# ML
set ND [gen sg13_lv_nmos w 2 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0]                   ;# ML dummy
set PM [gen sg13_lv_pmos w 1 l 0.25 nf 84 topc 0 botc 1 conn_gates 1 viasrc 100 viadrn 0]  ;# MP
set PD [gen sg13_lv_pmos w 1 l 0.25 nf 1 topc 1 botc 0 viasrc 0 viadrn 0]                   ;# MP dummy
set NS [gen sg13_lv_nmos w 2 l 0.13 nf 10 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 100]  ;# S1
set NT [gen sg13_lv_nmos w 1 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 100]                ;# S1S
set CM [gen cap_cmim w 44.2 l 44.2 wmax 50 lmax 50 nx 2 ny 2]                               ;# Cm1

# Current density. out, vss and vdd carry the stage's 0.5 mA at up to 125 C. We keep every
# path of that current at 0.25 mA per um of width or less (the kit's rating table is not at
# hand): the buses are 2.5 um (vss, vdd) and 3 um (out) wide, and the columns and their
# via arrays carry two fingers each (18 uA at most).

# ---- ML: one row of 57 fingers, diffusion centred on y = 0, its east end at the cell's
# east side, where the replica M9 lies beside it in the next cell. Drains (odd columns)
# rise in Metal2 across the gate strap to out; sources (even columns) drop in Metal1 to vss.
set xml -17.945
dev XML $NL $xml 0.095
for {set k 0} {$k < 29} {incr k} {
    set xd [expr {$xml - 14.535 + 1.02*$k}]
    rect m2 [expr {$xd-0.1}] 0.8 [expr {$xd+0.1}] 5.2
    set xs [expr {$xd + 0.51}]
    rect m1 [expr {$xs-0.13}] -2.4 [expr {$xs+0.13}] -0.8
}
# gate strap to the v2 line (Metal3) at the west end, between two drain columns; the line
# stops there, so it does not add to out's capacitance to v2 over the row
set xg [expr {$xml - 14.535 + 0.51}]
rect m1 [expr {$xg-0.15}] 1.14 [expr {$xg+0.15}] 1.45
stack $xg 1.30 3
rect m3 -92.0 1.0 [expr {$xg+0.15}] 1.6
# dummies on their own diffusion, 0.3 um past the end columns; every terminal on vss
foreach xd {-33.335 -2.555} s {L R} {
    dev DN$s $ND $xd 0.095
    rect m1 [expr {$xd-0.405}] 0.8 [expr {$xd+0.405}] 1.30
    foreach xc [list [expr {$xd-0.255}] [expr {$xd+0.255}]] {
        rect m1 [expr {$xc-0.13}] -2.4 [expr {$xc+0.13}] -0.8
    }
}

# ---- MP: one row of 84 fingers in its n-well, centred on y = 20, east end level with ML's.
# Sources (odd columns, both ends) rise in Metal1 to the vdd bus on the well's tie ring;
# drains (even columns) drop in Metal2 across the gate strap and the ring to out.
set xmp -29.39
dev XMP $PM $xmp 19.905
for {set k 0} {$k <= 42} {incr k} {
    set xs [expr {$xmp - 26.46 + 1.26*$k}]
    rect m1 [expr {$xs-0.13}] 20.3 [expr {$xs+0.13}] 21.8
    if {$k < 42} {
        set xd [expr {$xs + 0.63}]
        rect m2 [expr {$xd-0.1}] 7.8 [expr {$xd+0.1}] 19.7
    }
}
# gate strap to the pb line (Metal3) at the west end, likewise
set xg [expr {$xmp - 26.46 + 1.26}]
rect m1 [expr {$xg-0.15}] 18.91 [expr {$xg+0.15}] 19.36
stack $xg 19.06 3
rect m3 -92.0 18.76 [expr {$xg+0.15}] 19.36
# one-finger dummies sharing the end columns, gates up and tied to vdd with the columns
foreach xd [list [expr {$xmp-26.775}] [expr {$xmp+26.775}]] s {L R} {
    dev DP$s $PD $xd 20.095
    rect m1 [expr {$xd-0.465}] 20.3 [expr {$xd+0.465}] 21.8
}
# n-well and its tie ring; the ring's top widened into the vdd bus
box -57.38 18.0 -1.4 22.0
sg13g2::nwell_draw
rect m1 -57.46 21.6 -1.32 24.1

# ---- out: one Metal2 bus between the rows, from S1 to MP's east end, 19 um below
# the capacitors; vdd's bus and MP's row lie between them
rect m2 -64.75 5.0 -2.4 8.0

# ---- S1 (flipped, gate strap down) west of MP, 10 fingers of 2u/0.13u: odd columns drop
# in Metal2 to out, even ones rise in Metal1 to c1n's strap. S1S beside it: west column
# v1 (Metal2 up), east column c1n.
set xs1 -62.0
dev XS1 $NS $xs1 10.905 v
for {set k 0} {$k <= 5} {incr k} {
    set xo [expr {$xs1 - 2.55 + 1.02*$k}]
    rect m2 [expr {$xo-0.1}] 7.8 [expr {$xo+0.1}] 10.2
    if {$k < 5} {
        set xc [expr {$xo + 0.51}]
        rect m1 [expr {$xc-0.13}] 11.8 [expr {$xc+0.13}] 12.3
    }
}
set xt -65.705
dev XS1S $NT $xt 10.905 v
rect m1 [expr {$xt+0.255-0.13}] 11.3 [expr {$xt+0.255+0.13}] 12.3
rect m1 [expr {$xt+0.1}] 12.2 [expr {$xs1+2.2}] 12.7         ;# c1n strap
# gates: calb from S1's strap to its Metal3 line, cal from S1S's to its Metal2 line
rect m1 [expr {$xs1-0.15}] 9.4 [expr {$xs1+0.15}] 9.86
stack $xs1 9.55 3
rect m3 -92.0 9.25 [expr {$xs1+0.15}] 9.85
rect m1 [expr {$xt-0.15}] 9.6 [expr {$xt+0.15}] 10.36
via via1 $xt 9.75
rect m2 -92.0 9.6 [expr {$xt+0.15}] 9.9

# ---- Cm1: the kit's 2 x 2 array of 44.2u units above the transistors. The generator joins
# each column; Metal5 (bottom plates, c1n) and TopMetal1 (top plates, v1) straps under the
# array join the columns, 1.4 and 1.8 um from the plates (Mn.f, TM1.b).
set xc -47.0
set yc 72.9
dev XCM1 $CM $xc $yc
foreach xk [list [expr {$xc-23.0}] [expr {$xc+23.0}]] {
    rect m5 [expr {$xk-0.5}] 24.6 [expr {$xk+0.5}] [expr {$yc-45.7}]
    rect m6 [expr {$xk-0.82}] 24.2 [expr {$xk+0.82}] [expr {$yc-45.9}]
}
rect m5 [expr {$xc-23.5}] 24.6 [expr {$xc+23.5}] 25.8
rect m6 -73.5 24.2 [expr {$xc+23.82}] 26.2
# c1n: stack from its strap to Metal4, up to the Metal5 strap
stack -64.0 12.45 4
rect m4 -64.3 12.15 -63.7 25.5
via via4 -64.0 25.2
# v1: TopMetal1 down to Metal4 west of the Metal5 strap, over to S1S's west column in Metal3
via via5 -72.5 25.2
via via4 -72.5 25.2
rect m4 -72.8 13.3 -72.2 25.5
via via3 -72.5 13.6
rect m3 -92.0 13.3 -65.81 13.9
set xv [expr {$xt-0.255}]
rect m2 [expr {$xv-0.1}] 10.3 [expr {$xv+0.1}] 13.75
via via2 $xv 13.6

# ---- Substrate tap ring (vss) round the block; bottom widened into the vss bus
box -94.0 -3.5 0.0 120.0
sg13g2::subconn_guard_draw
rect m1 -94.08 -4.75 0.08 -2.25

# ---- Ports, in the subcircuit's order
foreach {name layer x1 y1 x2 y2} {
    vdd  m1 -30.0 22.6 -28.0 24.1
    vss  m1 -19.0 -4.75 -17.0 -2.25
    v2   m3 -92.0 1.0 -91.0 1.6
    v1   m3 -92.0 13.3 -91.0 13.9
    pb   m3 -92.0 18.76 -91.0 19.36
    out  m2 -40.0 5.0 -38.0 8.0
    cal  m2 -92.0 9.6 -91.0 9.9
    calb m3 -92.0 9.25 -91.0 9.85
} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# inner net named as in the schematic (for probes of the extracted netlist)
box -63.0 12.45 -63.0 12.45
label c1n c m1

file mkdir build/layout
gds write build/layout/jindamp_out.gds
} err]} {
    puts stderr "jindamp_out.tcl: $err"
    exit 1
}
quit -noprompt
