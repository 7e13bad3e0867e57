# jindamp_stage2 layout: the kit's device generators, placed and wired by hand.
if {[catch {

units microns
load jindamp_stage2

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
# one cut (via1 or via2) centred on x y, with 0.3 um pads of the metals below and above
proc via {cut x y} {
    foreach m [dict get {via1 {m1 m2} via2 {m2 m3}} $cut] {
        rect $m [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    }
    rect $cut [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# a device cell from the kit's generator (w is a finger's width)
proc gen {type args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type tmp {*}$args guard 0 topc 1 botc 0 viagate 0 doports 0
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

# Cells. Finger pitch is 1.38 at L = 1, 2.38 at L = 2, 0.88 at L = 0.5; every contact
# column carries a 0.2 um Metal2 strip (the generator's via1).
set NC4 [gen sg13_lv_nmos w 5.5 l 1 nf 4 conn_gates 1]   ;# M5C 22u/1u
set NC8 [gen sg13_lv_nmos w 5.5 l 1 nf 8 conn_gates 1]   ;# M8C 44u/1u
set NL  [gen sg13_lv_nmos w 5.5 l 2 nf 1]                ;# M5, M8 halves 5.5u/2u
set ND  [gen sg13_lv_nmos w 5.5 l 1 nf 1]                ;# row dummy
set PM  [gen sg13_lv_pmos w 2 l 0.5 nf 1]                ;# mirror finger and dummy
set PO  [gen sg13_lv_pmos w 0.3 l 0.5 nf 1]              ;# clamp on n6
set NO  [gen sg13_lv_nmos w 0.3 l 0.5 nf 1]              ;# clamp on v2

# NMOS rows at y = 0, gates up: a column to vss runs down to the tap ring at y = -3.4,
# the others go up by via2 to Metal3 tracks at y = -1.7 and +1.7.
proc column {x net} {
    global ty tx
    if {$net eq "vss"} {
        rect m2 [expr {$x-0.1}] -3.6 [expr {$x+0.1}] -2.6
        via via1 $x -3.4
    } else {
        via via2 $x $ty($net)
        lappend tx($net) $x
    }
}
# a one-finger dummy on its own diffusion: gate joined to both columns, all on vss
proc ndummy {name x} {
    global ND
    dev $name $ND $x 0
    rect m1 [expr {$x-0.84}] 2.3 [expr {$x+0.84}] 2.955
    column [expr {$x-0.69}] vss
    column [expr {$x+0.69}] vss
}
array set ty {m5 -1.7 n6 1.7 m8 -1.7 v2 1.7}

# ---- M5 under M5C, left: D M5 M5C D; columns vss m5 n6 m5 n6 m5
set xa -10.5
dev XM5 $NL [expr {$xa-3.95}] 0
dev XM5C $NC4 $xa 0
foreach dx {-5.14 -2.76 -1.38 0 1.38 2.76} n {vss m5 n6 m5 n6 m5} {
    column [expr {$xa+$dx}] $n
}
ndummy DNA [expr {$xa-6.43}]
ndummy DNB [expr {$xa+4.05}]
rect m1 [expr {$xa-5.14}] 2.795 [expr {$xa+2.76}] 3.3   ;# gate strap (v1)
rect m3 [expr {$xa-2.91}] -2.2 [expr {$xa+2.91}] -1.2   ;# m5
rect m3 [expr {$xa-1.53}] 1.2 [expr {$xa+1.53}] 2.2     ;# n6

# ---- M8 under M8C, right: D M8A M8C M8B D; columns vss m8 (v2 m8) x4 vss
set xb 6.0
dev XM8A $NL [expr {$xb-6.71}] 0
dev XM8C $NC8 $xb 0
dev XM8B $NL [expr {$xb+6.71}] 0
foreach dx {-7.9 -5.52 -4.14 -2.76 -1.38 0 1.38 2.76 4.14 5.52 7.9} \
        n {vss m8 v2 m8 v2 m8 v2 m8 v2 m8 vss} {
    column [expr {$xb+$dx}] $n
}
ndummy DNC [expr {$xb-9.19}]
ndummy DND [expr {$xb+9.19}]
rect m1 [expr {$xb-7.9}] 2.795 [expr {$xb+7.9}] 3.3     ;# gate strap (nb)
rect m3 [expr {$xb-5.67}] -2.2 [expr {$xb+5.67}] -1.2   ;# m8

# ---- v2 clamp right of the M8 row: source down to the ring, drain up to the v2 track,
# gate (enb) up by a Metal2 stub
set xo [expr {$xb+11.3}]
dev XOFF2 $NO $xo 0
rect m2 [expr {$xo-0.54}] -3.6 [expr {$xo-0.34}] 0.0
via via1 [expr {$xo-0.44}] -3.4
rect m2 [expr {$xo+0.34}] -0.2 [expr {$xo+0.54}] 2.0
via via2 [expr {$xo+0.44}] 1.7
rect m1 [expr {$xo-0.25}] 0.195 [expr {$xo+0.05}] 1.05
via via1 [expr {$xo-0.1}] 0.9
rect m2 [expr {$xo-0.25}] 0.75 [expr {$xo+0.05}] 4.2
rect m3 [expr {$xb-4.29}] 1.2 [expr {$xo+0.59}] 2.2     ;# v2
# contact pads lengthened for Metal1 area
rect m1 [expr {$xo-0.59}] -0.45 [expr {$xo-0.29}] 0.0
rect m1 [expr {$xo+0.29}] -0.45 [expr {$xo+0.59}] 0.0

# ---- Mirror above, in its own n-well: XOFF6 D M7A M6 M7B D at 2 um pitch, each finger
# on its own diffusion. Columns: M7A v2 vdd, M6 vdd n6, M7B vdd v2. The gates share
# one Metal1 bar (n6), which M6's drain column reaches by a via1 above the row.
set xm -2.0
set ym 7.4
dev XM7A $PM [expr {$xm-2.0}] $ym
dev XM6  $PM $xm $ym
dev XM7B $PM [expr {$xm+2.0}] $ym
rect m1 [expr {$xm-2.3}] [expr {$ym+1.045}] [expr {$xm+2.3}] [expr {$ym+1.4}]
rect m2 [expr {$xm+0.34}] [expr {$ym+0.8}] [expr {$xm+0.54}] [expr {$ym+1.4}]
via via1 [expr {$xm+0.44}] [expr {$ym+1.22}]
set ytop 10.6
set ypv [expr {$ym-0.5}]   ;# v2 track
set ypn [expr {$ym+0.5}]   ;# n6 track
proc vddcol {x} {
    global ym ytop
    rect m2 [expr {$x-0.1}] [expr {$ym+0.8}] [expr {$x+0.1}] [expr {$ytop+0.2}]
    via via1 $x $ytop
}
foreach dx {-1.56 -0.44 1.56} {vddcol [expr {$xm+$dx}]}
foreach dx {-2.44 2.44} {via via2 [expr {$xm+$dx}] $ypv}
via via2 [expr {$xm+0.44}] $ypn
foreach xd [list [expr {$xm-4.0}] [expr {$xm+4.0}]] s {L R} {
    dev DP$s $PM $xd $ym
    rect m1 [expr {$xd-0.59}] [expr {$ym+0.7}] [expr {$xd+0.59}] [expr {$ym+1.205}]
    vddcol [expr {$xd-0.44}]
    vddcol [expr {$xd+0.44}]
}
# n6 clamp, flipped: gate (en) down out of the well, drain up to the n6 track
set xc [expr {$xm-6.5}]
dev XOFF6 $PO $xc $ym v
rect m2 [expr {$xc-0.54}] $ym [expr {$xc-0.34}] [expr {$ytop+0.2}]
via via1 [expr {$xc-0.44}] $ytop
rect m2 [expr {$xc+0.34}] $ym [expr {$xc+0.54}] [expr {$ypn+0.15}]
via via2 [expr {$xc+0.44}] $ypn
rect m1 [expr {$xc-0.25}] [expr {$ym-0.95}] [expr {$xc+0.05}] [expr {$ym-0.195}]
via via1 [expr {$xc-0.1}] [expr {$ym-0.8}]
rect m2 [expr {$xc-0.25}] 4.0 [expr {$xc+0.05}] [expr {$ym-0.65}]
rect m1 [expr {$xc-0.59}] $ym [expr {$xc-0.29}] [expr {$ym+0.45}]
rect m1 [expr {$xc+0.29}] $ym [expr {$xc+0.59}] [expr {$ym+0.45}]

# well and its tie ring (vdd); ring top widened for the vias
box [expr {$xm-7.8}] 5.0 [expr {$xm+5.6}] $ytop
sg13g2::nwell_draw
rect m1 [expr {$xm-7.88}] [expr {$ytop-0.2}] [expr {$xm+5.68}] [expr {$ytop+0.2}]

# tracks in the mirror, and the risers from the NMOS rows' tracks
set xr [expr {$xb-2.0}]
rect m3 [expr {$xm-2.59}] [expr {$ypv-0.25}] [expr {$xr+0.25}] [expr {$ypv+0.25}]   ;# v2
rect m3 [expr {$xr-0.25}] 1.2 [expr {$xr+0.25}] [expr {$ypv+0.25}]
rect m3 [expr {$xa-0.25}] [expr {$ypn-0.25}] [expr {$xm+0.59}] [expr {$ypn+0.25}]   ;# n6
rect m3 [expr {$xa-0.25}] 1.2 [expr {$xa+0.25}] [expr {$ypn+0.25}]

# ---- Substrate tap ring (vss) round the block; bottom widened for the vss vias
box -19.5 -3.4 19.5 12.5
sg13g2::subconn_guard_draw
rect m1 -19.58 -3.6 19.58 -3.2

# ---- Ports, in the subcircuit's order
foreach {name layer x1 y1 x2 y2} [list \
    vdd  m1 [expr {$xm-1}] [expr {$ytop-0.2}] [expr {$xm+1}] [expr {$ytop+0.2}] \
    vss  m1 -1 -3.6 1 -3.2 \
    v1   m1 [expr {$xa-5.1}] 2.8 [expr {$xa-4.1}] 3.3 \
    nb   m1 [expr {$xb+6.9}] 2.8 [expr {$xb+7.9}] 3.3 \
    en   m2 [expr {$xc-0.25}] 4.0 [expr {$xc+0.05}] 4.5 \
    enb  m2 [expr {$xo-0.25}] 3.7 [expr {$xo+0.05}] 4.2 \
    v2   m3 [expr {$xo-0.5}] 1.2 [expr {$xo+0.59}] 2.2] {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# inner nets named as in the schematic (for probes of the extracted netlist)
foreach {name layer x y} [list n6 m3 $xa 5.0 m5 m3 $xa -1.7 m8 m3 $xb -1.7] {
    box $x $y $x $y
    label $name c $layer
}

file mkdir build/layout
gds write build/layout/jindamp_stage2.gds
} err]} {
    puts stderr "jindamp_stage2.tcl: $err"
    exit 1
}
quit -noprompt
