# jindamp_dfc layout: the kit's device generators, placed and wired by hand.
if {[catch {

units microns
load jindamp_dfc

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
# one cut centred on x y, with pads of the metals below and above
# (0.3 um up to via3; via4's and via5's pads as the kit's rules ask)
proc via {cut x y} {
    set m [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5} via5 {m5 m6}} $cut]
    set h [dict get {via1 0.15 via2 0.15 via3 0.15 via4 0.15 via5 0.63} $cut]
    set c [dict get {via1 0.1 via2 0.1 via3 0.1 via4 0.1 via5 0.31} $cut]
    foreach layer $m {
        rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    }
    rect $cut [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
}
# a device cell from the kit's generator (w is a finger's width)
proc gen {type args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type tmp {*}$args
    set def [instance list celldef tmp]
    select cell tmp
    delete
    return $def
}
proc mos {type args} {
    return [gen $type {*}$args guard 0 topc 1 botc 0 viagate 0 doports 0]
}
# a copy of a device with its origin (the generated cell's centre) at x y
proc dev {name def x y {orient 0}} {
    getcell $def $orient child 0 0 parent $x $y
    identify $name
}

# Cells. Gates run along y, as in the output stage's rows beside this block.
set N9  [mos sg13_lv_nmos w 1.14 l 0.13 nf 1]             ;# M9, one ML finger at k = 100
set P10 [mos sg13_lv_pmos w 1.71 l 0.5 nf 1]              ;# M10
set NS  [mos sg13_lv_nmos w 2.5 l 0.3 nf 4 conn_gates 1]  ;# S2 10u/0.3u
set PS  [mos sg13_lv_pmos w 2.5 l 0.3 nf 4 conn_gates 1]  ;# S2P 10u/0.3u
set NSS [mos sg13_lv_nmos w 1 l 0.13 nf 1]                ;# S2S
# the generator stops MIM units at 30 um a side; 36.5 um passes the kit's rules
set CM  [gen cap_cmim w 36.5 l 36.5 wmax 40 lmax 40 doports 0]
set RX  [gen rppd w 0.5 l 57.4 bar 0 guard 0 doports 0]

# ---- M9 at the left side, centred on y = 0: source to the ring on Metal1, drain (x)
# to the spine by via2, gate (v2) up from a via1 over the gate contact
dev XM9 $N9 1.2 0
rect m1 0 -0.5 0.95 -0.2
via via2 1.455 -0.3
rect m3 1.305 -0.45 4.15 -0.15
rect m1 1.07 0.615 1.33 1.3
via via1 1.2 1.15

# ---- x spine (Metal3) from M9 up to M10
set xs 4.0
rect m3 [expr {$xs-0.15}] -1.09 [expr {$xs+0.15}] 19.55

# ---- Rx, a straight bar beside the switches: x end at the bottom, xb at the top
set xr 11.5
set yr 28.0
dev XRX $RX $xr $yr
set yrb [expr {$yr-28.94}]
rect m1 [expr {$xs-0.15}] [expr {$yrb-0.15}] [expr {$xr+0.23}] [expr {$yrb+0.15}]
via via1 $xs $yrb
via via2 $xs $yrb
rect m2 [expr {$xs-0.25}] [expr {$yrb-0.25}] [expr {$xs+0.25}] [expr {$yrb+0.25}]
rect m2 [expr {$xr-0.18}] [expr {$yrb-0.185}] [expr {$xr+0.18}] [expr {$yrb+0.3}]   ;# head pads, for Metal2 area
rect m2 [expr {$xr-0.18}] [expr {$yr+28.755}] [expr {$xr+0.18}] [expr {$yr+29.5}]

# ---- S2 (y = 6) and S2S (y = 11) right of the spine
set xw 7.0
dev XS2 $NS $xw 6.0
foreach dx {-1.36 0 1.36} {via via2 [expr {$xw+$dx}] 5.5}
foreach dx {-0.68 0.68} {via via2 [expr {$xw+$dx}] 6.6}
rect m3 [expr {$xs-0.15}] 5.35 [expr {$xw+1.51}] 5.65               ;# x
rect m3 [expr {$xw-0.83}] 6.45 13.15 6.75                           ;# c2n, out to Cm2
rect m1 [expr {$xw-1.35}] 7.295 [expr {$xw-1.05}] 7.9               ;# gate (calb)
via via1 [expr {$xw-1.2}] 7.75
rect m2 [expr {$xw-1.35}] 7.6 [expr {$xw-1.05}] 8.3
dev XS2S $NSS $xw 11.0
via via2 [expr {$xw-0.255}] 10.65
rect m3 [expr {$xw-0.405}] 6.45 [expr {$xw-0.105}] 10.8             ;# c2n
via via2 [expr {$xw+0.255}] 11.2
rect m3 [expr {$xw+0.105}] 11.05 [expr {$xw+1.05}] 11.35
via via3 [expr {$xw+0.9}] 11.2
rect m1 [expr {$xw-0.13}] 11.545 [expr {$xw+0.13}] 12.3             ;# gate (cal)
via via1 $xw 12.15
# v2 from M9's gate to S2S (Metal2), under the switches' tracks
rect m2 1.05 1.0 1.35 9.75
rect m2 1.05 9.45 [expr {$xw+0.355}] 9.75
rect m2 [expr {$xw+0.155}] 9.45 [expr {$xw+0.355}] 10.6

# ---- M10 (left side, centred on y = 20) and S2P in one n-well
set yp 20.0
dev XM10 $P10 2.7 $yp
dev XS2P $PS $xw $yp
set ywb 17.6
set ywt 23.5
rect m2 2.16 [expr {$ywb-0.15}] 2.36 [expr {$yp-0.9}]               ;# source to the ring
via via1 2.26 $ywb
foreach x [list 3.14 [expr {$xw-1.36}] $xw [expr {$xw+1.36}]] {via via2 $x 19.4}
rect m3 2.99 19.25 [expr {$xw+1.51}] 19.55                          ;# x
foreach dx {-0.68 0.68} {via via2 [expr {$xw+$dx}] 20.6}
rect m3 [expr {$xw-0.83}] 20.45 10.65 20.75                         ;# c2n
rect m3 10.35 6.45 10.65 20.75
rect m1 2.55 20.9 2.95 21.9                                         ;# gate (pb)
via via1 2.75 21.75
rect m2 2.6 21.6 2.9 25.0
rect m1 [expr {$xw+1.2}] 21.295 [expr {$xw+2.15}] 21.6              ;# gate (cal)
via via1 [expr {$xw+2.0}] 21.45
rect m2 [expr {$xw+1.85}] 12.0 [expr {$xw+2.15}] 21.6
rect m2 $xw 12.0 [expr {$xw+2.15}] 12.3
box 1.2 $ywb 9.5 $ywt
sg13g2::nwell_draw
rect m1 1.12 [expr {$ywb-0.2}] 9.58 [expr {$ywb+0.2}]               ;# ring bottom widened for the via

# ---- Cm2: four MIM units in two by two, 0.6 um apart; top plates (TopMetal1) and
# bottom plates (Metal5) joined across every gap at the units' centre lines
set cx0 14.5
set cy0 -1.5
set pitch 38.3
set k 0
foreach j {0 1} {
    foreach i {0 1} {
        set cx($i,$j) [expr {$cx0 + 18.85 + $pitch*$i}]
        set cy($i,$j) [expr {$cy0 + 18.85 + $pitch*$j}]
        dev XCM2[string index ABCD $k] $CM $cx($i,$j) $cy($i,$j)
        incr k
    }
}
foreach j {0 1} {
    set y $cy(0,$j)
    set xm [expr {($cx(0,$j)+$cx(1,$j))/2.0}]
    rect m6 [expr {$xm-2.0}] [expr {$y-2.0}] [expr {$xm+2.0}] [expr {$y+2.0}]
    rect m5 [expr {$xm-1.0}] [expr {$y-2.0}] [expr {$xm+1.0}] [expr {$y+2.0}]
}
foreach i {0 1} {
    set x $cx($i,0)
    set ym [expr {($cy($i,0)+$cy($i,1))/2.0}]
    rect m6 [expr {$x-2.0}] [expr {$ym-2.0}] [expr {$x+2.0}] [expr {$ym+2.0}]
    rect m5 [expr {$x-2.0}] [expr {$ym-1.0}] [expr {$x+2.0}] [expr {$ym+1.0}]
}
# bottom plate (c2n): a Metal5 tab to the left, down to the c2n track
rect m5 12.7 6.1 [expr {$cx0+0.6}] 7.1
via via4 13.0 6.6
via via3 13.0 6.6
rect m4 12.75 6.35 13.25 6.85
# top plate (v2): a TopMetal1 tab to the left onto a Metal5 island, down to Metal4
rect m6 12.2 10.6 [expr {$cx0+1.5}] 12.6
rect m5 12.4 9.9 13.6 12.3
via via5 13.0 11.6
via via4 13.0 10.35
rect m4 [expr {$xw+0.75}] 10.2 13.15 11.35

# ---- Substrate tap ring (vss) round the block
box 0 -2.5 92.5 76.5
sg13g2::subconn_guard_draw

# ---- Ports, in the subcircuit's order
set yrt [expr {$yr+28.94}]
foreach {name layer x1 y1 x2 y2} [list \
    vdd  m1 4.0 [expr {$ywb-0.2}] 5.0 [expr {$ywb+0.2}] \
    vss  m1 30 -2.58 31 -2.42 \
    v2   m2 1.05 3.0 1.35 4.0 \
    pb   m2 2.6 24.5 2.9 25.0 \
    xb   m2 [expr {$xr-0.18}] [expr {$yrt-0.185}] [expr {$xr+0.18}] [expr {$yrt+0.185}] \
    cal  m2 [expr {$xw+1.85}] 15.0 [expr {$xw+2.15}] 15.5 \
    calb m2 [expr {$xw-1.35}] 7.6 [expr {$xw-1.05}] 7.9] {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
# inner nets named as in the schematic (for probes of the extracted netlist)
foreach {name layer x y} {x m3 4.0 10.0 c2n m3 10.5 15.0} {
    box $x $y $x $y
    label $name c $layer
}

file mkdir build/layout
gds write build/layout/jindamp_dfc.gds
} err]} {
    puts stderr "jindamp_dfc.tcl: $err"
    exit 1
}
quit -noprompt
