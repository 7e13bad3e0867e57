# jindamp_trimdac layout: unit array, steering switches and inverters from the kit's generators, wired by hand.
if {[catch {

units microns
load jindamp_trimdac

# coordinates in um, rounded to the 5 nm grid
proc g {v} {format %.3f [expr {round($v*200.0)/200.0}]}
proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1,$x2)}]] [g [expr {min($y1,$y2)}]] [g [expr {max($x1,$x2)}]] [g [expr {max($y1,$y2)}]]
    paint $layer
}
# one cut on a 0.2 um square at x y, with the kit's own metal endcaps
# (via1: horz puts Metal1's endcaps east-west and Metal2's north-south; vert the reverse;
# via2 and via3: the lower metal north-south, the upper east-west, and the reverse for via3)
proc via {cut x y {dir horz}} {
    box [g [expr {$x-0.1}]] [g [expr {$y-0.1}]] [g [expr {$x+0.1}]] [g [expr {$y+0.1}]]
    units internal   ;# the kit's via procedures read the box in internal units
    switch $cut {
        via1 {sg13g2::via1_draw $dir}
        via2 {sg13g2::via2_draw}
        via3 {sg13g2::via3_draw}
    }
    units microns
}
# a device cell from the kit's generator (w is a finger's width)
proc gen {type args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type tmp {*}$args m 1 guard 0 viagate 0 doports 0
    set def [instance list celldef tmp]
    select cell tmp
    delete
    return $def
}
# a copy of a device with its origin (centre of its gates) at x y
proc dev {def x y {orient 0}} {
    getcell $def $orient child 0 0 parent [g $x] [g $y]
}

# ---- Cells
set U  [gen sg13_lv_pmos w 0.5 l 10 nf 1 topc 1 botc 0 viasrc 0 viadrn 0]  ;# unit: drain west, source east, gate contact row on top
foreach nf {1 2 4 8 16 32} {
    # steering switch: nf fingers of 0.3u/0.13u, drains on the even contacts from the west, a via1 on every contact
    set SW($nf) [gen sg13_lv_pmos w 0.3 l 0.13 nf $nf topc 1 botc 0 conn_gates 1 viasrc 100 viadrn 100]
}
set IP [gen sg13_lv_pmos w 0.5 l 0.13 nf 1 topc 0 botc 0 viasrc 0 viadrn 0]  ;# inverter PMOS
set IN [gen sg13_lv_nmos w 0.3 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0]  ;# inverter NMOS, its gate contact serves both

# ---- Unit array: 5 columns x 35 rows, row 0 at the bottom. R reference (drain on pb),
# 5..0 bit k's units, H the half unit, D dummies (every terminal on vdd). Every bit and the
# reference are point-symmetric about the centre unit (bit 0); the 3 inner dummies fill the
# symmetry (one mirrors H).
set map [lreverse {
    DDDDD
    D5RRD
    D455D
    DRD3D
    D5RRD
    D455D
    DRR5D
    D435D
    DRR3D
    DR54D
    D54RD
    D5RRD
    D455D
    D325D
    DR24D
    D51RD
    D5DRD
    D404D
    DRH5D
    DR15D
    D42RD
    D523D
    D554D
    DRR5D
    DR45D
    D45RD
    D3RRD
    D534D
    D5RRD
    D554D
    DRR5D
    D3DRD
    D554D
    DRR5D
    DDDDD
}]
array set net {R pb 5 s5 4 s4 3 s3 2 s2 1 s1 0 s0 H sh D vdd}
# Row pitch 1.45 keeps 0.35 between the rows' pSD (pSD.b). Four rows of n-well ties (T)
# sit at slots 0, 10, 28 and 38, symmetric about the centre, so no unit is more than
# 9 rows (13.1 um) from one (LU.a).
set P 1.45
set Y0 20.0
set ntap_slots {0 10 28 38}
proc rowy {i} {
    global P Y0
    set s [expr {$i + 1 + ($i >= 9) + ($i >= 26)}]
    return [expr {$Y0 + $P*$s}]
}
# Column centres. West of each active column a channel of Metal2 tracks at 0.5 um pitch
# (slot 0 nearest the column): sh s0 s1 s2 s3 s4 s5 pb, then vdd next to the column on
# the west; channels by the dummy columns hold vdd alone.
set colx {0 15.44 30.88 46.32 57.76}
array set slot {sh 0 s0 1 s1 2 s2 3 s3 4 s4 5 s5 6 pb 7 vdd 8}
proc trackx {c n} {
    global colx slot
    switch $c {
        0 {return -5.72}
        4 {return 52.04}
        5 {return 63.48}
        default {return [expr {[lindex $colx $c] - 5.72 - 0.5*$slot($n)}]}
    }
}
# track extents, filled while placing: lo(c,n) hi(c,n)
proc use {c n y} {
    global lo hi
    if {![info exists lo($c,$n)] || $y < $lo($c,$n)} {set lo($c,$n) $y}
    if {![info exists hi($c,$n)] || $y > $hi($c,$n)} {set hi($c,$n) $y}
}

for {set i 0} {$i < 35} {incr i} {
    set y [rowy $i]
    foreach j {0 1 2 3 4} ch [split [lindex $map $i] ""] {
        set x [lindex $colx $j]
        dev $U $x $y
        set g [expr {$ch eq "D" ? "vdd" : "pb"}]
        set d $net($ch)
        # gate: the contact row's Metal1 runs west to its track
        set tx [trackx $j $g]
        rect m1 [expr {$tx-0.15}] [expr {$y+0.27}] [expr {$x-4.9}] [expr {$y+0.48}]
        via via1 $tx [expr {$y+0.375}]
        use $j $g [expr {$y+0.375}]
        # drain: west to its track
        set tx [trackx $j $d]
        rect m1 [expr {$tx-0.15}] [expr {$y-0.225}] [expr {$x-5.06}] [expr {$y+0.035}]
        via via1 $tx [expr {$y-0.095}]
        use $j $d [expr {$y-0.095}]
        # source: east to the next channel's vdd
        set tx [trackx [expr {$j+1}] vdd]
        rect m1 [expr {$x+5.06}] [expr {$y-0.225}] [expr {$tx+0.15}] [expr {$y+0.035}]
        via via1 $tx [expr {$y-0.095}]
        use [expr {$j+1}] vdd [expr {$y-0.095}]
    }
}
# n-well tie rows across the array, on every vdd track
foreach s $ntap_slots {
    set y [expr {$Y0 + $P*$s}]
    rect nsd -6.02 [expr {$y-0.245}] 63.78 [expr {$y+0.055}]
    rect m1 -6.02 [expr {$y-0.225}] 63.78 [expr {$y+0.035}]
    rect nsc -5.95 [expr {$y-0.175}] 63.71 [expr {$y-0.015}]
    foreach c {0 1 2 3 4 5} {
        via via1 [trackx $c vdd] [expr {$y-0.095}]
        use $c vdd [expr {$y-0.095}]
    }
}

# ---- Buses (Metal3) under the array, one a net, joining the channels' tracks
array set busy {pb 19.0 s5 18.5 s4 18.0 s3 17.5 s2 17.0 s1 16.5 s0 16.0 sh 15.5}
foreach n {pb s5 s4 s3 s2 s1 s0 sh} {set bx0($n) 1e9; set bx1($n) -1e9}
foreach key [array names lo] {
    lassign [split $key ,] c n
    set tx [trackx $c $n]
    if {$n eq "vdd"} {
        rect m2 [expr {$tx-0.1}] [expr {$lo($key)-0.145}] [expr {$tx+0.1}] [expr {$hi($key)+0.145}]
        continue
    }
    rect m2 [expr {$tx-0.1}] [expr {$busy($n)-0.145}] [expr {$tx+0.1}] [expr {$hi($key)+0.145}]
    via via2 $tx $busy($n)
    set bx0($n) [expr {min($bx0($n), $tx)}]
    set bx1($n) [expr {max($bx1($n), $tx)}]
}

# ---- Steering switches: top row the v1 switches (and the half unit's dump), bottom row
# flipped, the d1 switches; each bit's pair shares one column so its sources meet on a
# Metal2 strap between the rows, which a Metal4 riser takes up to the bit's bus. Drains
# go up to the v1 strap and down to the d1 strap. Gates: the top row's bar runs east to
# its line at xb, the bottom row's to xa; both lines go down the 1.2 um gap to the inverters.
set yt 14.0          ;# top row
set yb 12.55         ;# bottom row, 1.45 below: 0.36 between the rows' pSD
set ym [expr {$yt-0.725}]   ;# source strap centre
set ylv 11.3         ;# where the gate lines change from Metal1 to Metal2
set yp 9.9           ;# inverter PMOS
set yn 8.9           ;# inverter NMOS
set w 8.0
set v1x {}; set d1x {}
foreach {k nf} {5 32 4 16 3 8 2 4 1 2 0 1 h 1} {
    set c [expr {$w + 0.255*$nf + 0.15}]
    set e [expr {$w + 0.51*$nf + 0.3}]
    set xa [expr {$e+0.3}]; set xb [expr {$e+0.8}]
    set gx($k) [list $xa $xb]
    dev $SW($nf) $c $yt
    dev $SW($nf) $c $yb v
    set sx {}
    for {set i 0} {$i <= $nf} {incr i} {
        set px [expr {$c + ($i - $nf/2.0)*0.51}]
        # contact pads lengthened towards the middle for Metal1 area
        rect m1 [expr {$px-0.15}] [expr {$yt-0.35}] [expr {$px+0.15}] [expr {$yt-0.19}]
        rect m1 [expr {$px-0.15}] [expr {$yb+0.19}] [expr {$px+0.15}] [expr {$yb+0.35}]
        if {$i % 2 == 0} {
            rect m2 [expr {$px-0.1}] [expr {$yt-0.1}] [expr {$px+0.1}] [expr {$yt+0.8}]
            rect m2 [expr {$px-0.1}] [expr {$yb-0.8}] [expr {$px+0.1}] [expr {$yb+0.1}]
            if {$k ne "h"} {lappend v1x $px} else {set vssx $px}
            lappend d1x $px
        } else {
            rect m2 [expr {$px-0.1}] [expr {$ym-0.15}] [expr {$px+0.1}] [expr {$yt+0.0}]
            rect m2 [expr {$px-0.1}] [expr {$yb}] [expr {$px+0.1}] [expr {$ym+0.15}]
            lappend sx $px
        }
    }
    rect m2 [expr {[lindex $sx 0]-0.1}] [expr {$ym-0.15}] [expr {[lindex $sx end]+0.1}] [expr {$ym+0.15}]
    # gate bars out to their lines, the lines down to the Metal2 change
    rect m1 $c [expr {$yt+0.195}] [expr {$xb+0.1}] [expr {$yt+0.355}]
    rect m1 $c [expr {$yb-0.355}] [expr {$xa+0.1}] [expr {$yb-0.195}]
    rect m1 [expr {$xb-0.1}] $ylv [expr {$xb+0.1}] [expr {$yt+0.355}]
    rect m1 [expr {$xa-0.1}] $ylv [expr {$xa+0.1}] [expr {$yb-0.195}]
    via via1 $xa $ylv vert
    via via1 $xb $ylv vert
    # riser from the source strap to the bus
    set n [expr {$k eq "h" ? "sh" : "s$k"}]
    set rx [expr {$nf == 1 ? [lindex $sx 0] : $c}]
    via via2 $rx $ym
    via via3 $rx $ym
    rect m3 [expr {$rx-0.15}] [expr {$ym-0.3}] [expr {$rx+0.15}] [expr {$ym+0.3}]
    rect m4 [expr {$rx-0.1}] [expr {$ym-0.145}] [expr {$rx+0.1}] [expr {$busy($n)+0.145}]
    via via3 $rx $busy($n)
    set bx0($n) [expr {min($bx0($n), $rx)}]
    set bx1($n) [expr {max($bx1($n), $rx)}]
    set w [expr {$e + 1.2}]
}
foreach n {pb s5 s4 s3 s2 s1 s0 sh} {
    rect m3 [expr {$bx0($n)-0.15}] [expr {$busy($n)-0.1}] [expr {$bx1($n)+0.15}] [expr {$busy($n)+0.1}]
}
# v1 and d1 straps; the dump switch's drain to vss on its own strap and line
rect m2 [expr {[lindex $v1x 0]-0.1}] [expr {$yt+0.5}] [expr {[lindex $v1x end]+0.1}] [expr {$yt+0.8}]
rect m2 [expr {[lindex $d1x 0]-0.1}] [expr {$yb-0.8}] [expr {[lindex $d1x end]+0.1}] [expr {$yb-0.5}]
set xv [expr {[lindex $gx(h) 1]+0.6}]
rect m2 [expr {$vssx-0.1}] [expr {$yt+0.5}] [expr {$xv+0.1}] [expr {$yt+0.8}]
rect m2 [expr {$xv-0.1}] [expr {$yn-0.95}] [expr {$xv+0.1}] [expr {$yt+0.8}]
via via1 $xv [expr {$yn-0.95}]

# ---- Inverters under the gaps: PMOS over NMOS, one gate contact between them, drains
# joined on the side of the output line (east for t<k>b, west for calb)
foreach k {5 4 3 2 1 0 h} {
    lassign $gx($k) xa xb
    if {$k eq "h"} {set xg $xb; set s -1; set o 0} else {set xg $xa; set s 1; set o h}
    dev $IN $xg $yn $o
    dev $IP $xg $yp $o
    rect poly [expr {$xg-0.065}] [expr {$yn+0.4}] [expr {$xg+0.065}] [expr {$yp-0.4}]
    rect m1 [expr {$xg+$s*0.33}] [expr {$yn-0.175}] [expr {$xg+$s*0.63}] [expr {$yp+0.18}]
    rect m1 [expr {$xg-$s*0.125}] $yp [expr {$xg-$s*0.385}] [expr {$yp+0.65}]
    rect m1 [expr {$xg-$s*0.125}] [expr {$yn-0.85}] [expr {$xg-$s*0.385}] [expr {$yn-0.1}]
    via via1 $xg [expr {$yn+0.275}]
    rect m1 [expr {$xg-0.15}] [expr {$yn+0.17}] [expr {$xg+0.15}] [expr {$yn+0.5}]  ;# Metal1 area at the gate contact
    via via1 [expr {$xg+$s*0.5}] 9.8 vert
    rect m2 [expr {$xg-0.1}] [expr {$yn+0.275}] [expr {$xg+0.1}] $ylv
    rect m2 [expr {$xg+$s*0.5-0.1}] 9.8 [expr {$xg+$s*0.5+0.1}] $ylv
}
# vdd rail on an n-well tie row, fed by the west vdd track; vss rail on a substrate tie row
set xr [expr {$xv+0.6}]
rect nsd -5.87 [expr {$yp+0.6}] $xr [expr {$yp+0.9}]
rect m1 -5.87 [expr {$yp+0.6}] $xr [expr {$yp+0.9}]
rect nsc -5.8 [expr {$yp+0.67}] [expr {$xr-0.07}] [expr {$yp+0.83}]
rect m2 -5.82 [expr {$yp+0.6}] -5.62 20.0
via via1 -5.72 [expr {$yp+0.75}]
set xl [expr {[lindex $gx(5) 0]-1.0}]
rect psd $xl [expr {$yn-1.1}] $xr [expr {$yn-0.8}]
rect m1 $xl [expr {$yn-1.1}] $xr [expr {$yn-0.8}]
rect psc [expr {$xl+0.07}] [expr {$yn-1.03}] [expr {$xr-0.07}] [expr {$yn-0.87}]

# ---- One n-well over the array, the switches and the inverters' PMOS
rect nwell -6.72 [expr {$yn+0.4}] 64.48 [expr {$Y0 + $P*38 + 1.0}]

# ---- Ports, in the subcircuit's order
set ytop [expr {$Y0 + $P*38}]
set ports [list \
    vdd m1 -5.0 [expr {$ytop-0.225}] -4.0 [expr {$ytop+0.035}] \
    vss m1 $xl [expr {$yn-1.1}] [expr {$xl+1.0}] [expr {$yn-0.8}] \
    pb  m3 [expr {$bx0(pb)-0.15}] [expr {$busy(pb)-0.1}] [expr {$bx0(pb)+0.5}] [expr {$busy(pb)+0.1}]]
foreach k {5 4 3 2 1 0} {
    set x [lindex $gx($k) 0]
    lappend ports t$k m2 [expr {$x-0.1}] 10.9 [expr {$x+0.1}] 11.1
}
set x [lindex $gx(h) 1]
lappend ports cal m2 [expr {$x-0.1}] 10.9 [expr {$x+0.1}] 11.1
lappend ports d1 m2 [expr {[lindex $d1x 0]-0.1}] [expr {$yb-0.8}] [expr {[lindex $d1x 0]+0.9}] [expr {$yb-0.5}]
lappend ports v1 m2 [expr {[lindex $v1x 0]-0.1}] [expr {$yt+0.5}] [expr {[lindex $v1x 0]+0.9}] [expr {$yt+0.8}]
foreach {name layer x1 y1 x2 y2} $ports {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

file mkdir build/layout
gds write build/layout/jindamp_trimdac.gds
} err]} {
    puts stderr "jindamp_trimdac.tcl: $err"
    exit 1
}
quit -noprompt
