# jindamp_stage1 layout: the kit's device generators, placed and wired by hand.
if {[catch {

units microns
load jindamp_stage1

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

# Cells. Finger pitch is 1.38 at L = 1 (1 um gate, 0.19 to the contact centre each side),
# 2.38 at L = 2. Every contact column carries a 0.2 um Metal2 strip (the generator's via1).
set P  [gen sg13_lv_pmos w 5 l 1 nf 4 conn_gates 0]   ;# pair unit 20u/1u: S D S D S
set PD [gen sg13_lv_pmos w 5 l 1 nf 1]                ;# pair dummy
set NC [gen sg13_lv_nmos w 5.5 l 1 nf 4 conn_gates 1] ;# cascode half 22u/1u
set NL [gen sg13_lv_nmos w 5.5 l 2 nf 1]              ;# lower half 5.5u/2u
set ND [gen sg13_lv_nmos w 5.5 l 1 nf 1]              ;# mirror dummy
set NS [gen sg13_lv_nmos w 4 l 0.13 nf 1]             ;# switch
set PT [gen sg13_lv_pmos w 4 l 1 nf 4 conn_gates 1]   ;# tail 16u/1u

# ---- Input pair: two rows of eight units facing a channel that carries the gate buses.
# Row 0 at y0 (gates up), row 1 at y1 flipped (gates down); units at 5.52 um (4 fingers),
# neighbours share their outer (tail) column, so each row is one diffusion.
set y0 8.0
set y1 14.69
set gy(g1) [expr {$y0+2.82}]     ;# g1 bus over row 0's gate straps (Metal3)
set gy(g2) [expr {$y1-2.82}]     ;# g2 bus over row 1's gate straps
# drain tracks (Metal3) over each row: d1 nearer the channel in row 0, v1 in row 1
set ty(0,d1) [expr {$y0+1.2}]; set ty(0,v1) [expr {$y0-1.0}]
set ty(1,v1) [expr {$y1-1.2}]; set ty(1,d1) [expr {$y1+1.0}]
set row(0) ABBABAAB; set row(1) BAABABBA
array set net {A {g1 d1 XM1} B {g2 v1 XM2}}
set nA 0; set nB 0
foreach r {0 1} y [list $y0 $y1] s {1 -1} o {0 v} {
    foreach u [split $row($r) ""] k {0 1 2 3 4 5 6 7} {
        lassign $net($u) g d pre
        set x [expr {-19.32 + 5.52*$k}]
        set n [expr {$u eq "A" ? [incr nA] : [incr nB]}]
        dev $pre[string index ABCDEFGH [expr {($n-1)%8}]] $P $x $y $o
        # gate strap over the four poly contacts, 0.42 clear of the next unit's
        rect m1 [expr {$x-2.55}] [expr {$y+$s*2.545}] [expr {$x+2.55}] [expr {$y+$s*3.095}]
        # to the gate bus: stacked vias on the row's own bus, else a Metal2 stub across
        set xg [expr {$x-$s*0.69}]
        via via1 $xg [expr {$y+$s*2.82}]
        rect m2 [expr {$xg-0.15}] [expr {$y+$s*2.82}] [expr {$xg+0.15}] $gy($g)
        rect m2 [expr {$xg-0.15}] [expr {$gy($g)-0.25}] [expr {$xg+0.15}] [expr {$gy($g)+0.25}]
        via via2 $xg $gy($g)
        lappend gx($g) $xg
        foreach xd [list [expr {$x-1.38}] [expr {$x+1.38}]] {
            via via2 $xd $ty($r,$d)
            lappend dx($r,$d) $xd
        }
    }
    # one-finger dummies sharing the end columns; gate tied to the outer (tail) column
    foreach xd {-22.77 22.77} e {-1 1} {
        dev DP$r[expr {$e<0 ? "L" : "R"}] $PD $xd $y $o
        set xo [expr {$xd+$e*0.69}]
        rect m1 [expr {$xo-0.15}] [expr {$y+$s*2.0}] [expr {$xo+0.15}] [expr {$y+$s*2.705}]
        rect m1 [expr {$xo+$e*0.15}] [expr {$y+$s*2.545}] [expr {$xd-$e*0.48}] [expr {$y+$s*2.705}]
    }
}
# gate buses, out to the switches on the left
rect m3 -27.37 [expr {$gy(g1)-0.275}] [expr {[tcl::mathfunc::max {*}$gx(g1)]+0.2}] [expr {$gy(g1)+0.275}]
rect m3 -26.35 [expr {$gy(g2)-0.275}] [expr {[tcl::mathfunc::max {*}$gx(g2)]+0.2}] [expr {$gy(g2)+0.275}]
# drain tracks: d1 out to its spine at x = -25.1, v1 to its spine at x = +25.1
foreach r {0 1} {
    rect m3 -25.3 [expr {$ty($r,d1)-0.6}] [expr {[tcl::mathfunc::max {*}$dx($r,d1)]+0.25}] [expr {$ty($r,d1)+0.6}]
    rect m3 [expr {[tcl::mathfunc::min {*}$dx($r,v1)]-0.25}] [expr {$ty($r,v1)-0.6}] 25.3 [expr {$ty($r,v1)+0.6}]
    via via2 -25.1 $ty($r,d1)
    via via2 25.1 $ty($r,v1)
}
# the pair's n-well and its tap ring (tail); ring top widened for the vias to tail
box -24.3 [expr {$y0-3.4}] 24.3 [expr {$y1+3.4}]
sg13g2::nwell_draw
set yrt [expr {$y1+3.4}]
rect m1 -24.38 [expr {$yrt-0.2}] 24.38 [expr {$yrt+0.2}]
# tail: every even column (17 shared + 2 dummy outer) runs in Metal2 from row 0 through
# the channel and row 1 to the ring (via1) and the tail bus above it (via2)
rect m3 -23.61 18.7 23.61 19.3
for {set i -1} {$i <= 17} {incr i} {
    set xt [expr {$i < 0 ? -23.46 : ($i > 16 ? 23.46 : -22.08 + 2.76*$i)}]
    rect m2 [expr {$xt-0.1}] [expr {$y0-2.565}] [expr {$xt+0.1}] 19.3
    via via1 $xt $yrt
    via via2 $xt 19.0
}

# ---- Tail source M0 above, in its own n-well (vdd), 1.93 um from the pair's well.
set yt 23.6
dev XM0 $PT 0 $yt
box -3.6 20.8 3.6 26.6
sg13g2::nwell_draw
rect m1 -3.68 20.6 3.68 21.0                  ;# ring bottom widened for vias
foreach xc {-2.76 0 2.76} {                   ;# sources to the ring (vdd)
    rect m2 [expr {$xc-0.1}] 20.65 [expr {$xc+0.1}] [expr {$yt-2.0}]
    via via1 $xc 20.8
}
foreach xc {-1.38 1.38} {                     ;# drains down to the tail bus
    rect m2 [expr {$xc-0.1}] 18.85 [expr {$xc+0.1}] [expr {$yt-2.0}]
    via via2 $xc 19.0
}
rect m1 -2.76 [expr {$yt+2.045}] 2.76 [expr {$yt+2.4}]   ;# gate strap widened for pb's via
via via1 0 [expr {$yt+2.25}]
rect m2 -0.6 [expr {$yt+2.1}] 0.6 [expr {$yt+2.5}]
# vdd line to the left (Sp's gate), from the ring's lower left corner
rect m3 -26.05 19.7 -3.3 20.2
rect m2 -3.75 19.8 -3.45 20.95
via via2 -3.6 19.95
via via1 -3.6 20.8

# ---- Input switches left of the channel: one diffusion inn | Sn | g1 | Ss | inp | Sp | g2
set ys 11.5
dev XSN $NS -27.475 $ys
dev XSS $NS -26.965 $ys
dev XSP $NS -26.455 $ys
via via2 -27.22 $gy(g1)
via via2 -26.2 $gy(g2)
rect m1 -27.095 [expr {$ys+2.045}] -26.835 14.7   ;# Ss gate up to cal
via via1 -26.965 14.5
rect m2 -27.2 14.3 -26.73 14.75
rect m1 -27.605 [expr {$ys+2.045}] -27.345 14.1   ;# Sn gate left to calb
rect m1 -28.4 13.8 -27.345 14.1
via via1 -28.2 13.95
rect m2 -28.45 13.75 -27.95 14.15
rect m1 -26.585 [expr {$ys+2.045}] -26.325 14.1   ;# Sp gate right and up to vdd
rect m1 -26.585 13.8 -25.75 14.1
via via1 -25.9 13.95
rect m2 -26.05 13.8 -25.75 20.1
via via2 -25.9 19.95
foreach xc {-27.73 -26.71} {                      ;# inn, inp columns in the top cell
    rect m2 [expr {$xc-0.1}] [expr {$ys-1.5}] [expr {$xc+0.1}] [expr {$ys+1.3}]
}

# ---- Mirror row below the pair (y = 0), common centroid M3C M3 M4 M4C | M4C M4 M3 M3C,
# one diffusion; gates joined by the generator's strap on top (all on d1).
foreach {name def x} [list XM3CA $NC -13.04 XM3A $NL -9.09 XM4A $NL -6.71 XM4CA $NC -2.76 \
        XM4CB $NC 2.76 XM4B $NL 6.71 XM3B $NL 9.09 XM3CB $NC 13.04] {
    dev $name $def $x 0
}
# column nets, left to right from x = -15.8
set mcol {-15.8 m3a -14.42 d1 -13.04 m3a -11.66 d1 -10.28 m3a -7.9 vss -5.52 m4 -4.14 v1
          -2.76 m4 -1.38 v1 0 m4 1.38 v1 2.76 m4 4.14 v1 5.52 m4 7.9 vss 10.28 m3b 11.66 d1
          13.04 m3b 14.42 d1 15.8 m3b}
array set my {d1 1.7 v1 0 m3a -1.7 m4 -1.7 m3b -1.7}   ;# track centres (Metal3)
rect m3 -25.3 1.2 14.57 2.2              ;# d1 track, to its spine
rect m3 -4.29 -0.5 25.3 0.5              ;# v1 track, to its spine
rect m3 -15.95 -2.2 -10.13 -1.2          ;# m3a
rect m3 -5.67 -2.2 5.67 -1.2             ;# m4
rect m3 10.13 -2.2 15.95 -1.2            ;# m3b
foreach {xc n} $mcol {
    if {$n eq "vss"} {
        rect m2 [expr {$xc-0.1}] -3.6 [expr {$xc+0.1}] -2.6
        via via1 $xc -3.4
    } else {
        via via2 $xc $my($n)
    }
}
via via2 -25.1 1.7
via via2 25.1 0
rect m1 -15.8 2.795 15.8 3.3             ;# gate strap widened; diode vias from two d1 columns
foreach xc {-11.66 11.66} {
    rect m2 [expr {$xc-0.1}] 2.5 [expr {$xc+0.1}] 3.3
    via via1 $xc 3.05
}
# dummies on their own diffusion, columns 0.6 um past the end columns; all on vss
foreach xd {-17.09 17.09} s {L R} {
    dev DN$s $ND $xd 0
    rect m1 [expr {$xd-0.84}] 2.3 [expr {$xd+0.84}] 2.955
    foreach xc [list [expr {$xd-0.69}] [expr {$xd+0.69}]] {
        rect m2 [expr {$xc-0.1}] -3.6 [expr {$xc+0.1}] -2.6
        via via1 $xc -3.4
    }
}

# ---- d1 and v1 spines (Metal2) joining the pair's tracks to the mirror's
rect m2 -25.3 1.2 -24.9 [expr {$ty(1,d1)+0.6}]
rect m2 24.9 -0.5 25.3 [expr {$ty(1,v1)+0.6}]

# ---- Substrate tap ring (vss) round the block; bottom widened for the vss vias
box -29.0 -3.4 26.2 27.6
sg13g2::subconn_guard_draw
rect m1 -29.08 -3.6 26.28 -3.2

# ---- Ports, in the subcircuit's order
foreach {name layer x1 y1 x2 y2} {
    vdd  m3 -20 19.7 -19 20.2
    vss  m1 -1 -3.6 1 -3.2
    inp  m2 -26.81 10.2 -26.61 10.6
    inn  m2 -27.83 10.2 -27.63 10.6
    cal  m2 -27.2 14.3 -26.73 14.75
    calb m2 -28.45 13.75 -27.95 14.15
    pb   m2 -0.6 25.7 0.6 26.1
    v1   m2 24.9 3.0 25.3 4.0
    d1   m2 -25.3 3.0 -24.9 4.0
} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# inner nets named as in the schematic (for probes of the extracted netlist)
foreach {name layer x y} {tail m3 -10 19.0 g1 m3 -10 10.82 g2 m3 -10 11.87
                          m3a m3 -13 -1.7 m4 m3 -3 -1.7 m3b m3 13 -1.7} {
    box $x $y $x $y
    label $name c $layer
}

file mkdir build/layout
gds write build/layout/jindamp_stage1.gds
} err]} {
    puts stderr "jindamp_stage1.tcl: $err"
    exit 1
}
quit -noprompt
