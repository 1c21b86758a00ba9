drc off
random seed 1
load ensil_rf -silent
snap internal
source [file join [file dirname [info script]] rows.tcl]

# row slots
#
# Drains and sources leave a group in opposite directions on metal2, and the generator puts
# each terminal's vias at the end its stripes leave from, because drain and source stripes
# side by side cost about 3 fF per group between DRN and MID. Stripe k of a group is at
# x0 + 0.05 + 0.51 k, drains on even k.
#
# Each bus slot is given by its centre and width, relative to the row, and its layer. The
# main drain bus is the only metal4 line across a row, and the gate buses keep 1 um or more
# from their neighbours, because Magic puts 0.15 fF/um between metal3 lines 0.3 um apart and
# these buses run 108 um in every row. The output row has its drains below (b1, b2) and its
# sources above (a1), which keeps LOAD away from G3.
set pitch 2.7
set row_pitch 11.3
set slot [dict create \
    s1 {-1.0 1.2 metal3} s2 {-2.7 0.4 metal3} b1 {-1.0 1.2 metal3} b2 {-2.7 0.4 metal3} \
    d1 {2.3 0.8 metal4} a1 {2.3 1.2 metal3} g1 {4.2 0.5 metal3} d2 {5.7 0.4 metal3} g2 {6.6 0.4 metal3}]
set tie_below -3.7
set tie_above 7.6

# core array: two M1 rows with MR1, four M2 rows with MR2
#
# Each row holds 32 main groups and 8 replica groups, every fifth place from the third, so
# the replica's centroid is the row's, and a dummy at each end.
set core_x 56.0
set core_y 32.2
set pattern d[string repeat mmrmm 8]d
set columns [string length $pattern]
set core_right [expr {$core_x + $pitch * ($columns - 1) + 2.34}]
for {set r 0} {$r < 6} {incr r} {
    set row_y($r) [expr {$core_y + $row_pitch * $r}]
    if {$r < 2} {
        draw_row m1row$r $core_x $row_y($r) $pattern {m {s1 d1 g1} r {tie d2 g2}}
    } else {
        draw_row m2row$r $core_x $row_y($r) $pattern {m {s1 d1 g1} r {s2 d2 g2}}
    }
}

# ties between rows and ring
set ring_left [expr {$core_x - 1.4}]
set ring_right [expr {$core_right + 1.0}]
set ring_bottom [expr {$row_y(0) + $tie_below - 0.15}]
set ring_top [expr {$row_y(5) + $tie_above + 0.15}]
ring $ring_left $ring_bottom $ring_right $ring_top
for {set r 1} {$r < 6} {incr r} {
    set yt [expr {$row_y($r) + $tie_below}]
    tie $ring_left [expr {$yt - 0.15}] $ring_right [expr {$yt + 0.15}]
}

# collector lanes, metal4
set lane(IBC) {53.4 54.0}
set lane(STACK) {52.4 53.0}
set lane(REPLICA) {51.4 52.0}
set lane(GATE) {50.4 51.0}
set lane(VC) {49.2 50.0}
set lane(VG) {47.4 48.8}
set lane(SRC) {44.6 47.0}
set lane(DRN) {170.6 173.6}

# row buses
foreach net {IBC STACK REPLICA GATE VC VG SRC MID} {
    set crossings($net) {}
}
proc row_bus {net x1 x2 y0 name} {
    global crossings
    bus $x1 $x2 $y0 $name
    lappend crossings($net) {*}[crossing $y0 $name]
}
for {set r 0} {$r < 6} {incr r} {
    set y $row_y($r)
    if {$r < 2} {
        row_bus SRC [lindex $lane(SRC) 0] $core_right $y s1
        row_bus MID $core_x $core_right $y d1
        row_bus REPLICA [lindex $lane(REPLICA) 0] $core_right $y d2
        row_bus VG [lindex $lane(VG) 0] $core_right $y g1
        row_bus GATE [lindex $lane(GATE) 0] $core_right $y g2
    } else {
        row_bus MID $core_x $core_right $y s1
        row_bus REPLICA [lindex $lane(REPLICA) 0] $core_right $y s2
        bus $core_x [lindex $lane(DRN) 1] $y d1
        row_bus STACK [lindex $lane(STACK) 0] $core_right $y d2
        row_bus VC [lindex $lane(VC) 0] $core_right $y g1
        row_bus IBC [lindex $lane(IBC) 0] $core_right $y g2
    }
}

# MID straps on metal5
set mid_bottom [expr {[slot_y $row_y(0) d1] - 0.6}]
set mid_top [expr {[slot_y $row_y(5) s1] + 0.6}]
for {set column 3} {$column < $columns} {incr column 5} {
    set xc [expr {$core_x + $pitch * $column + 1.17}]
    rect metal5 [expr {$xc - 0.3}] $mid_bottom [expr {$xc + 0.3}] $mid_top
    for {set r 0} {$r < 6} {incr r} {
        if {$r < 2} {
            lassign [crossing $row_y($r) d1] yc half
            rect via4 [expr {$xc - 0.2}] [expr {$yc - $half + 0.1}] [expr {$xc + 0.2}] [expr {$yc + $half - 0.1}]
        } else {
            lassign [crossing $row_y($r) s1] yc half
            stack 3 5 [expr {$xc - 0.3}] [expr {$yc - $half}] [expr {$xc + 0.3}] [expr {$yc + $half}]
        }
    }
}

# input: CIN under GIN, CEX, SRC pad
proc cap {name size x y {length ""}} {
    if {$length eq ""} {
        set length $size
    }
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name w $size l $length
}

foreach {i j} {0 0 1 0 0 1 1 1} {
    cap cin_$i$j 20 [expr {1.0 + 21.2 * $i}] [expr {53.8 + 21.2 * $j}]
}
rect metal6 1.8 54.6 42.6 95.4
rect metal6 0 69.0 12.0 81.0
stack 6 7 0.5 69.5 11.5 80.5
rect metal7 0 69.0 12.0 81.0

cap cex 13.5 29.0 35.0
rect metal6 31.0 48.8 40.0 52.9
rect metal5 31.0 51.2 40.0 53.9
rect via5 31.5 51.3 39.5 52.4

rect metal5 43.6 35.0 [lindex $lane(SRC) 1] 48.0
rect via4 [expr {[lindex $lane(SRC) 0] + 0.1}] 35.1 [expr {[lindex $lane(SRC) 1] - 0.1}] 47.9
stack 4 7 [lindex $lane(SRC) 0] 2.0 [lindex $lane(SRC) 1] 13.0
rect metal7 0 0 [lindex $lane(SRC) 1] 14.0

rect metal5 43.3 60.0 [lindex $lane(VG) 1] 64.0
rect via4 [expr {[lindex $lane(VG) 0] + 0.1}] 60.1 [expr {[lindex $lane(VG) 1] - 0.1}] 63.9

# CVC along the bottom edge
for {set i 0} {$i < 4} {incr i} {
    cap cvc_$i 25 [expr {50.0 + 26.2 * $i}] 2.0
}
rect metal6 50.8 2.8 154.0 27.4
rect metal6 48.8 28.6 53.0 31.0
rect metal6 50.8 27.0 53.0 28.6
stack 4 6 48.8 29.0 50.4 30.6

# drain collector and CTR under DRN, CTR against the right edge and centred on the pad
cap ctr 19.5 179.3 64.65
set drn_bottom [expr {[slot_y $row_y(2) d1] - 0.6}]
set drn_top [expr {[slot_y $row_y(5) d1] + 0.6}]
stack 4 6 [lindex $lane(DRN) 0] $drn_bottom [lindex $lane(DRN) 1] $drn_top
rect metal6 [lindex $lane(DRN) 0] 65.45 180.5 84.55
rect metal7 [lindex $lane(DRN) 0] 66.0 200.0 84.0
stack 6 7 [lindex $lane(DRN) 0] 66.0 [lindex $lane(DRN) 1] 84.0
stack 6 7 180.5 66.0 199.0 84.0

# bias block above CIN
proc track {y x1 x2} {
    rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# bar head down or up to a track or tie
proc drop {x y target {cut via2}} {
    rect metal2 [expr {$x - 0.15}] [expr {min($y, $target) - 0.1}] [expr {$x + 0.15}] [expr {max($y, $target) + 0.1}]
    if {$cut eq "via2"} {
        via via2 metal2 metal3 $x $target
    } else {
        via via1 metal1 metal2 $x $target
    }
}

set bar_y 103.0
set track_y(VG) 98.6
set track_y(GATE) 99.4
set track_y(IBC) 100.2
set track_y(VC) 145.4
set track_y(FILTER) 146.6
set track_y(STACK) 113.67
set tie_low 98.0
set tie_high 148.95

# bars with dummies at both ends, RF as five in series
set bars {bias_dummy_left 3.0 40 rv 5.0 40 rg 7.0 40 rf_1 9.0 30 rf_2 11.0 30 rf_3 13.0 30 rf_4 15.0 30 rf_5 17.0 30 bias_dummy_right 19.0 30}
foreach {name x length} $bars {
    resistor $name 0.5 $length $x $bar_y
    set bottom($name) [list [expr {$x + 0.25}] [expr {$bar_y + 0.19}]]
    set top($name) [list [expr {$x + 0.25}] [expr {$bar_y + $length + 0.67}]]
}
proc jumper {first second} {
    lassign $first x1 y
    lassign $second x2
    rect metal2 [expr {$x1 - 0.18}] [expr {$y - 0.2}] [expr {$x2 + 0.18}] [expr {$y + 0.2}]
}
jumper $bottom(rf_1) $bottom(rf_2)
jumper $top(rf_2) $top(rf_3)
jumper $bottom(rf_3) $bottom(rf_4)
jumper $top(rf_4) $top(rf_5)
drop {*}$bottom(rv) $track_y(IBC)
drop {*}$top(rv) $track_y(VC)
drop {*}$bottom(rg) $track_y(VG)
drop {*}$top(rg) $track_y(FILTER)
drop {*}$top(rf_1) $track_y(FILTER)
drop {*}$bottom(rf_5) $track_y(GATE)
foreach name {bias_dummy_left bias_dummy_right} {
    drop {*}$bottom($name) $tie_low via1
    drop {*}$top($name) $tie_high via1
}

resistor rc 6 5 23.0 $bar_y
drop 26.0 [expr {$bar_y + 0.19}] $track_y(IBC)
via via2 metal2 metal3 26.0 [expr {$bar_y + 5.67}]
rect metal3 25.8 [expr {$bar_y + 5.47}] 26.2 $track_y(STACK)
resistor rs 0.5 10 31.0 $bar_y
drop 31.25 [expr {$bar_y + 0.19}] $track_y(GATE)
via via2 metal2 metal3 31.25 [expr {$bar_y + 10.67}]

# MS diode
box 34.0um 104.0um 34.0um 104.0um
magic::gencell sg13g2::sg13_lv_nmos ms w 1 l 0.13 nf 1 guard 0 conn_gates 1 botc 0 viagate 0
rect metal2 34.05 [expr {$track_y(GATE) - 0.1}] 34.25 106.4
via via2 metal2 metal3 34.15 $track_y(GATE)
rect metal1 34.255 105.32 34.555 106.4
via via1 metal1 metal2 34.405 106.2
rect metal2 34.56 [expr {$tie_low - 0.1}] 34.76 104.5
via via1 metal1 metal2 34.66 $tie_low

# bias ties, joined to the core ring
tie 1.0 [expr {$tie_low - 0.15}] [expr {$ring_left + 0.3}] [expr {$tie_low + 0.15}]
tie $ring_left [expr {$ring_top - 0.3}] [expr {$ring_left + 0.3}] [expr {$tie_low + 0.15}]
tie 1.0 [expr {$tie_high - 0.15}] 22.0 [expr {$tie_high + 0.15}]
tie 1.0 [expr {$tie_low - 0.15}] 1.3 [expr {$tie_high + 0.15}]

track $track_y(VG) 7.05 [lindex $lane(VG) 1]
track $track_y(GATE) 17.05 [lindex $lane(GATE) 1]
track $track_y(IBC) 5.05 [lindex $lane(IBC) 1]
track $track_y(STACK) 25.8 [lindex $lane(STACK) 1]
track $track_y(VC) 5.05 [lindex $lane(VC) 1]
track $track_y(FILTER) 7.05 55.2

# FILTER to CF
stack 3 6 51.4 145.8 55.2 148.6
rect metal6 51.4 145.8 57.6 148.6

# IBC and VSS pads
rect metal4 20.6 [expr {$track_y(IBC) - 0.2}] 21.4 150.0
rect via3 20.7 [expr {$track_y(IBC) - 0.1}] 21.3 [expr {$track_y(IBC) + 0.1}]
stack 4 7 18.0 144.0 24.0 149.8
rect metal7 18.0 144.0 24.0 150.0
stack 1 7 1.0 147.6 7.0 149.8
rect metal7 1.0 144.0 7.0 150.0

# collectors

proc lowest {crossings} {
    set low 1e9
    foreach {yc half} $crossings { set low [expr {min($low, $yc - $half)}] }
    return $low
}
proc highest {crossings} {
    set high -1e9
    foreach {yc half} $crossings { set high [expr {max($high, $yc + $half)}] }
    return $high
}
collector {*}$lane(SRC) 2.0 [highest $crossings(SRC)] $crossings(SRC)
collector {*}$lane(REPLICA) [lowest $crossings(REPLICA)] [highest $crossings(REPLICA)] $crossings(REPLICA)
rect metal4 [lindex $lane(DRN) 0] 57.5 [lindex $lane(DRN) 1] $drn_top
collector {*}$lane(VC) 29.0 [expr {$track_y(VC) + 0.2}] [concat $crossings(VC) $track_y(VC) 0.2]
foreach net {VG GATE STACK IBC} {
    lappend crossings($net) $track_y($net) 0.2
    collector {*}$lane($net) [lowest $crossings($net)] [highest $crossings($net)] $crossings($net)
}

# CF above the core
for {set i 0} {$i < 2} {incr i} {
    for {set j 0} {$j < 2} {incr j} {
        cap cf_$i$j 25 [expr {56.0 + 26.2 * $i}] [expr {97.6 + 26.2 * $j}]
    }
}
rect metal6 56.8 98.4 107.6 149.2

# CF and CVC bottom plates to the ring
stack 1 5 60.0 [expr {$ring_top - 0.4}] 100.0 [expr {$ring_top + 0.1}]
rect metal5 60.0 [expr {$ring_top - 0.4}] 100.0 97.6
rect metal5 60.0 28.2 62.0 [expr {$ring_bottom + 0.3}]
stack 1 5 60.0 [expr {$ring_bottom - 0.1}] 62.0 [expr {$ring_bottom + 0.4}]

# output stage: ten M3 groups with the half-group MD at the centre
set out_x 111.0
set out_y 100.7
set out_pattern d[string repeat m 5]x[string repeat m 5]d
set md_column 6
set out_right [expr {$out_x + $pitch * ([string length $out_pattern] - 1) + 2.34}]
draw_row m3row $out_x $out_y $out_pattern {m {a1 b1 g1} x {a1 b2 g2 2}} {viasrc -1 viadrn +1}
set out_ring_left [expr {$out_x - 1.4}]
set out_ring_right [expr {$out_right + 1.0}]
set out_ring_bottom [expr {$out_y + $tie_below - 0.15}]
set out_ring_top [expr {$out_y + $tie_above + 0.15}]
ring $out_ring_left $out_ring_bottom $out_ring_right $out_ring_top

set lane(IBO) {110.2 110.8}
set md_right [expr {$out_x + $pitch * $md_column + 0.51 + 1.32}]
bus $out_ring_left $out_ring_right $out_y a1
bus $out_x $out_right $out_y b1
bus [lindex $lane(IBO) 0] $md_right $out_y b2
bus $out_x 172.0 $out_y g1
bus [lindex $lane(IBO) 0] $md_right $out_y g2

# M3's source bus to both rings
foreach x [list $out_ring_left [expr {$out_ring_right - 0.3}]] {
    lassign [crossing $out_y a1] yc half
    stack 1 3 [expr {$x - 0.15}] [expr {$yc - $half}] [expr {$x + 0.45}] [expr {$yc + $half}]
}
foreach x {112.0 128.0 144.0} {
    rect metal1 $x [expr {$ring_top - 0.3}] [expr {$x + 1.0}] [expr {$out_ring_bottom + 0.3}]
}

# LOAD straps and bar under CO
set load_bar {112.0 108.6 166.0 111.2}
foreach column {2 4 8 10} {
    set xc [expr {$out_x + $pitch * $column + 1.17}]
    collector [expr {$xc - 0.3}] [expr {$xc + 0.3}] [lowest [crossing $out_y b1]] [lindex $load_bar 3] [crossing $out_y b1]
}
stack 4 6 {*}$load_bar

for {set i 0} {$i < 2} {incr i} {
    for {set j 0} {$j < 2} {incr j} {
        cap co_$i$j 17.5 [expr {129.0 + 18.7 * $i}] [expr {112.0 + 18.7 * $j}]
    }
}
rect metal6 129.8 [lindex $load_bar 3] 165.6 148.6

# OUT pad
rect metal5 166.4 138.0 182.0 149.4
stack 5 7 170.5 138.5 181.5 149.0
rect metal7 170.0 138.0 182.0 150.0

# Every dummy bar is shorted to VSS by a metal2 strap from its top head down to a tie.
proc dummy_bar {name length x y tie_y} {
    resistor $name 0.5 $length $x $y
    set xc [expr {$x + 0.25}]
    rect metal2 [expr {$xc - 0.15}] [expr {$tie_y - 0.1}] [expr {$xc + 0.15}] [expr {$y + $length + 0.77}]
    via via1 metal1 metal2 $xc $tie_y
}

# RB from IBO to G3, between dummies
set out_tie [expr {$out_ring_top - 0.15}]
dummy_bar rb_dummy_left 20 108.75 113.0 $out_tie
rect metal1 108.8 [expr {$out_tie - 0.15}] [expr {$out_ring_left + 0.3}] [expr {$out_tie + 0.15}]
resistor rb_1 0.5 20 112.0 113.0
resistor rb_2 0.5 20 115.25 113.0
dummy_bar rb_dummy_right 20 118.5 113.0 $out_tie
jumper {112.25 133.67} {115.5 133.67}
collector {*}$lane(IBO) [lowest [crossing $out_y b2]] 150.0 [concat [crossing $out_y b2] [crossing $out_y g2] 113.19 0.2]
track 113.19 [lindex $lane(IBO) 0] 112.45
via via2 metal2 metal3 112.25 113.19
drop 115.5 113.19 [slot_y $out_y g1]
stack 4 7 109.5 144.3 115.5 149.8
rect metal7 109.5 144.0 115.5 150.0

# RL beside the output row, between dummies, with LOAD up into the bar and VDD down to a
# metal4 line over the core's ring
set rl_y 99.0
set core_tie [expr {$ring_top - 0.15}]
dummy_bar rl_dummy_left 7 148.5 $rl_y $core_tie
resistor rl 14 7 150.5 $rl_y
dummy_bar rl_dummy_right 7 166.0 $rl_y $core_tie
stack 2 4 151.0 [expr {$rl_y + 7.4}] 164.0 [expr {$rl_y + 8.2}]
rect metal4 151.0 [expr {$rl_y + 7.4}] 164.0 [lindex $load_bar 3]
rect metal2 151.0 97.0 164.0 [expr {$rl_y + 0.3}]
stack 2 4 151.0 97.0 164.0 97.8
rect metal4 151.0 94.8 200.0 97.2

# CC, G3 up to its bottom plate
cap cc 30 168.8 97.6
lassign [crossing $out_y g1] yc half
stack 3 5 169.0 [expr {$yc - 0.5}] 172.0 [expr {$yc + 0.5}]

# DRN to CC, and RQ
rect metal6 180.5 84.0 190.0 99.0
resistor rq 2 2.8 175.0 54.5
stack 2 4 172.0 57.6 176.9 58.4
stack 2 6 175.0 52.5 177.6 54.9
rect metal6 175.0 52.5 191.0 54.9

# decoupling, VDD on top plates
cap decap_0 19.5 157.5 0.3
cap decap_1 19.5 178.8 0.3
cap decap_2 19.5 178.8 21.0
rect metal6 158.3 1.1 179.6 20.2
rect metal6 179.6 1.1 198.7 40.7
rect metal5 178.2 0.3 178.8 21.0
rect metal5 154.8 2.0 157.5 21.0

# decoupling below CIN, VDD along the bottom edge clear of CVC's top plate
cap decap_3 25 1.0 15.5
rect metal5 27.2 15.5 50.0 18.0
rect metal7 20.0 16.0 51.2 18.5
rect metal7 49.2 0 51.2 18.5
rect metal7 49.2 0 161.0 2.0
stack 6 7 20.0 16.0 26.0 18.5
stack 6 7 158.3 0 161.0 18.5

# decoupling over RB, VSS through the right dummy's strap
cap decap_4 16 111.2 112.1 28
stack 2 5 118.45 112.15 119.05 112.75

# VDD runs down the right edge to CTR's bottom plate, RQ, RL and the decoupling. It reaches the
# unit over RB on a 2 um strip, because every um2 of it over CO's top plate loads LOAD.
rect metal7 113.0 131.0 200.0 133.0
stack 6 7 113.0 131.0 126.0 133.0
rect metal5 192.0 85.35 200.0 97.2
stack 5 7 192.0 88.0 200.0 92.0
rect via4 192.5 95.9 199.5 97.1
rect metal5 190.0 56.0 200.0 64.65
stack 5 6 190.0 56.0 198.7 60.0
rect metal6 190.0 40.0 198.7 60.0

# VSS straps
#
# The tie strips carry no supply current. VSS comes down from the TopMetal1 trunk under the
# decoupling onto CF's bottom plates, and from there on metal5 to the output row's source bus and,
# over the core, to metal2 lines laid on the replica rows' tie strips.
rect metal5 108.4 96.05 146.5 108.0
rect metal5 146.5 96.05 168.0 97.6
foreach {x1 x2} {111.4 116.7 118.4 122.2 123.8 133.0 134.6 138.4 140.0 146.2} {
    lassign [crossing $out_y a1] yc half
    stack 3 5 $x1 [expr {$yc - $half}] $x2 [expr {$yc + $half}]
}

set replica_ties [list [expr {$row_y(0) + $tie_below}] [expr {$row_y(1) + $tie_below}]]
foreach yt $replica_ties {
    rect metal2 [expr {$ring_left + 0.4}] [expr {$yt - 0.5}] [expr {$ring_right - 0.4}] [expr {$yt + 0.7}]
}
set core_straps {56.5 63.5}
for {set column 3} {$column < $columns - 5} {incr column 5} {
    set xc [expr {$core_x + $pitch * ($column + 2.5) + 1.17}]
    lappend core_straps [expr {$xc - 4.75}] [expr {$xc + 4.75}]
}
lappend core_straps 162.0 168.0
foreach {x1 x2} $core_straps {
    rect metal5 $x1 [expr {[lindex $replica_ties 0] - 0.5}] $x2 97.6
    foreach yt $replica_ties {
        stack 2 5 $x1 [expr {$yt - 0.5}] $x2 [expr {$yt + 0.7}]
    }
}

# MS's source
rect metal2 34.56 96.9 34.76 98.0
rect metal2 34.56 96.9 58.0 97.5
stack 2 5 56.0 96.9 58.0 97.6

# decoupling
#
# Three rows of the plain bank under four of the damped one, eight PMOS units a row, and between
# the banks one rppd unit under each column from DAMP to VSS. Metal5 stripes join the rows: VDD
# from the trunk at the top, VSS from the trunk at the bottom, DAMP from the resistors.

set decap_x 8.0
set decap_pitch 23.5
set decap_units 8
set decap_right [expr {$decap_x + $decap_pitch * ($decap_units - 1) + 23.0}]
set trunk_vss {151.5 157.5}
set plane_top 192.0
set plane_slit {175.0 177.0}
set decap_row_y {159.0 171.0 183.0 200.0 212.0 224.0 236.0}
set damped_first 3
set resistor_y 195.5
set trunk_vdd {248.2 254.2}
set cell_top 255.0

proc decap_row {name y} {
    global decap_x decap_pitch decap_units decap_right
    well_tie [expr {$decap_x - 0.5}] [expr {$y - 0.47}] [expr {$decap_right + 0.5}] [expr {$y - 0.17}]
    for {set i 0} {$i < $decap_units} {incr i} {
        set x [expr {$decap_x + $decap_pitch * $i}]
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sg13g2::sg13_lv_pmos ${name}_$i w 10 l 1 nf 16 guard 0 conn_gates 1 botc 0 viagate 0 viasrc 0 viadrn 0
        for {set k 0} {$k <= 16} {incr k} {
            set xc [expr {$x + 0.46 + 1.38 * $k}]
            rect metal1 [expr {$xc - 0.13}] [expr {$y - 0.3}] [expr {$xc + 0.13}] [expr {$y + 0.4}]
            foreach dy {2.0 5.0 8.0} {
                via via1 metal1 metal2 $xc [expr {$y + $dy}]
            }
        }
        for {set g 0} {$g < 8} {incr g} {
            via via1 metal1 metal2 [expr {$x + 1.15 + 2.76 * $g}] [expr {$y + 10.65}]
        }
    }
    rect metal2 $decap_x [expr {$y + 0.8}] $decap_right [expr {$y + 9.8}]
    rect metal1 $decap_x [expr {$y + 10.45}] $decap_right [expr {$y + 10.85}]
    rect metal2 $decap_x [expr {$y + 10.35}] $decap_right [expr {$y + 11.1}]
}

set row 0
foreach y $decap_row_y {
    decap_row decap_$row $y
    incr row
}
set plain_top [expr {[lindex $decap_row_y [expr {$damped_first - 1}]] + 11.0}]
set damped_bottom [expr {[lindex $decap_row_y $damped_first] - 0.97}]
rect nwell [expr {$decap_x - 1.0}] [expr {[lindex $decap_row_y 0] - 0.97}] [expr {$decap_right + 1.0}] $plain_top
rect nwell [expr {$decap_x - 1.0}] $damped_bottom [expr {$decap_right + 1.0}] [expr {[lindex $decap_row_y end] + 11.0}]

# resistors and stripes
set last_row_y [lindex $decap_row_y end]
for {set i 0} {$i < $decap_units} {incr i} {
    set x [expr {$decap_x + $decap_pitch * $i}]
    resistor rd_$i 10 1.27 [expr {$x + 6.0}] $resistor_y

    for {set j 0} {$j < 4} {incr j} {
        set x1 [expr {$x + 0.3 + 5.875 * $j}]
        set x2 [expr {$x1 + 2.8}]
        if {$j % 2 == 0} {
            rect metal5 $x1 [expr {[lindex $decap_row_y 0] + 1.0}] $x2 [lindex $trunk_vdd 1]
            stack 5 6 $x1 [lindex $trunk_vdd 0] $x2 [lindex $trunk_vdd 1]
            foreach y $decap_row_y {
                stack 2 5 $x1 [expr {$y + 1.0}] $x2 [expr {$y + 9.6}]
            }
            continue
        }
        rect metal5 $x1 [lindex $trunk_vss 0] $x2 [expr {$resistor_y + 0.375}]
        stack 5 6 $x1 [lindex $trunk_vss 0] $x2 [lindex $plane_slit 0]
        stack 5 6 $x1 [lindex $plane_slit 1] $x2 $plane_top
        rect metal5 $x1 [expr {$resistor_y + 1.755}] $x2 [expr {$last_row_y + 11.5}]
        foreach y $decap_row_y {
            stack 2 5 $x1 [expr {$y + 10.35}] $x2 [expr {$y + 11.1}]
        }
        if {$j == 1} {
            stack 2 5 $x1 [expr {$resistor_y + 0.005}] $x2 [expr {$resistor_y + 0.375}]
            stack 2 5 $x1 [expr {$resistor_y + 1.755}] $x2 [expr {$resistor_y + 2.125}]
        }
    }
}

# trunks
# TopMetal1 needs a slit in anything wider than 30 um
rect metal6 1.0 [lindex $trunk_vss 0] [expr {$decap_right - 2.0}] [lindex $plane_slit 0]
rect metal6 1.0 [lindex $plane_slit 1] [expr {$decap_right - 2.0}] $plane_top
rect metal7 1.0 [lindex $trunk_vss 0] 13.0 245.0
stack 6 7 1.0 [lindex $trunk_vss 0] 13.0 $plane_top
rect metal5 58.0 149.0 106.0 [lindex $trunk_vss 1]
stack 5 6 58.0 [lindex $trunk_vss 0] 106.0 [lindex $trunk_vss 1]
rect metal6 [expr {$decap_x - 0.5}] [lindex $trunk_vdd 0] 200.0 [lindex $trunk_vdd 1]
stack 6 7 192.0 [lindex $trunk_vdd 0] 200.0 [lindex $trunk_vdd 1]

# pads up to the top edge
rect metal7 192.0 88.0 200.0 $cell_top
rect metal7 1.0 144.0 7.0 $cell_top
rect metal7 18.0 144.0 24.0 $cell_top
rect metal7 109.5 144.0 115.5 $cell_top
rect metal7 172.0 138.0 180.0 $cell_top

# inner net labels
label_bus MID [expr {$core_x + 1.0}] $row_y(2) s1
label_bus REPLICA [expr {$core_x + 1.0}] $row_y(2) s2
label_bus STACK [expr {$core_x + 1.0}] $row_y(2) d2
label_bus VC [expr {$core_x + 1.0}] $row_y(2) g1
label_bus VG [expr {$core_x + 1.0}] $row_y(0) g1
label_bus GATE [expr {$core_x + 1.0}] $row_y(0) g2
label_net FILTER metal3 10.0 [expr {$track_y(FILTER) - 0.1}] 12.0 [expr {$track_y(FILTER) + 0.1}]
label_bus LOAD [expr {$out_x + 1.0}] $out_y b1
label_bus G3 [expr {$out_x + 1.0}] $out_y g1

# VSSRF landing for coil_ls's return, beside SRC; it taps no substrate
rect metal7 0 21.0 12.0 33.0

# ports
label_net VDD metal7 193.0 [expr {$cell_top - 5.0}] 199.0 [expr {$cell_top - 1.0}]
label_net VSSRF metal7 1.0 22.0 11.0 32.0
label_net VSS metal7 2.0 [expr {$cell_top - 5.0}] 6.0 [expr {$cell_top - 1.0}]
label_net IBC metal7 19.0 [expr {$cell_top - 5.0}] 23.0 [expr {$cell_top - 1.0}]
label_net IBO metal7 110.5 [expr {$cell_top - 5.0}] 114.5 [expr {$cell_top - 1.0}]
label_net GIN metal7 1.0 70.0 11.0 80.0
label_net SRC metal7 1.0 1.0 13.0 13.0
label_net DRN metal7 189.0 70.0 199.0 80.0
label_net OUT metal7 173.0 [expr {$cell_top - 5.0}] 179.0 [expr {$cell_top - 1.0}]
set order 1
foreach name {VDD VSS VSSRF IBC IBO GIN SRC DRN OUT} {
    port $name make $order
    incr order
}

save ensil_rf
gds write ensil_rf
quit -noprompt
