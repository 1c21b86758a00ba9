drc off
random seed 1
load ensil_iref -silent
snap internal
source [file join [file dirname [info script]] rows.tcl]

# NMOS rows
#
# The unit group is M1's (sg13_lv_nmos w 1 l 0.13 nf 4) at a pitch of 2.7 um. Drains leave
# a group upwards and sources downwards on metal2, and the generator puts each terminal's
# vias at the end its stripes leave from. Stripe k of a group is at x0 + 0.05 + 0.51 k,
# drains on even k. Each bus slot is given by its centre and width, relative to the row.
set pitch 2.7
set row_pitch 8.2
set slot [dict create \
    s1 {-1.0 1.2 metal3} d1 {2.3 0.8 metal3} d2 {3.4 0.5 metal3} d3 {4.4 0.5 metal3}]
set tie_below -2.6
set tie_above 5.6

# pair array: MNB, MNA and MNR in two equal rows
#
# Each row holds 32 MNB, 8 MNA and 8 MNR groups, and its right half is its left half
# mirrored, so every group's centroid is the row's. A dummy stands at each end.
set pair_x 9.0
set pair_y 6.0
set half [string repeat bbabrb 4]
set pair_pattern d${half}[string reverse $half]d
set pair_right [expr {$pair_x + $pitch * ([string length $pair_pattern] - 1) + 2.34}]
set pair_roles {b {s1 d1 d1} a {tie d2 d1} r {s1 d3 d2}}
for {set r 0} {$r < 2} {incr r} {
    set row_y($r) [expr {$pair_y + $row_pitch * $r}]
    draw_row pair$r $pair_x $row_y($r) $pair_pattern $pair_roles
}

# substrate ring and the strip between the rows
set ring_left [expr {$pair_x - 1.4}]
set ring_right [expr {$pair_right + 1.0}]
set ring_bottom [expr {$row_y(0) + $tie_below - 0.15}]
set ring_top [expr {$row_y(1) + $tie_above + 0.15}]
ring $ring_left $ring_bottom $ring_right $ring_top
set yt [expr {$row_y(1) + $tie_below}]
tie $ring_left [expr {$yt - 0.15}] $ring_right [expr {$yt + 0.15}]

# row buses; PAIR_GATE and MIRROR_GATE of the upper row run on to the start-up devices
set startup_x 178.0
set startup_y 3.0
set lane(WIDE_SOURCE) {145.7 146.5}
for {set r 0} {$r < 2} {incr r} {
    bus $pair_x [lindex $lane(WIDE_SOURCE) 1] $row_y($r) s1
    bus $pair_x $pair_right $row_y($r) d2
    if {$r == 1} {
        bus $pair_x [expr {$startup_x + 6.04}] $row_y($r) d1
        bus $pair_x [expr {$startup_x + 0.35}] $row_y($r) d3
    } else {
        bus $pair_x $pair_right $row_y($r) d1
        bus $pair_x $pair_right $row_y($r) d3
    }
}

# VSS straps
#
# A metal3 line over each row's tie strip takes MNA's sources up from the tie end of their
# stripes, so that the strips only tie. The lower line runs on to RB's foot and carries 0.71 mA
# at ff_hot into the VSS pad, the upper one 0.44 mA through a metal4 strap beside the ring; at
# 1 um each carries 2 mA at the kit's limit.
foreach r {0 1} {
    sources_up $pair_x $row_y($r) $pair_pattern a
}
set vss_lower [expr {$row_y(0) + $tie_below}]
set vss_upper [expr {$row_y(1) + $tie_below}]
rect metal3 1.0 [expr {$vss_lower - 0.5}] 165.33 [expr {$vss_lower + 0.5}]
rect metal3 1.0 [expr {$vss_upper - 0.5}] $pair_right [expr {$vss_upper + 0.5}]
rect metal4 1.0 0 3.0 [expr {$vss_upper + 0.5}]
stack 3 4 1.0 [expr {$vss_upper - 0.5}] 3.0 [expr {$vss_upper + 0.5}]

# RB between dummy bars
set bar_y 2.0
set bar_top [expr {$bar_y + 20.67}]
resistor rb_dummy_left 8 20 148.0 $bar_y
resistor rb 8 20 157.4 $bar_y
resistor rb_dummy_right 8 20 166.8 $bar_y

# RB bottom and both dummies to the ring
rect metal1 $ring_right 2.045 175.5 2.335
rect metal1 [expr {$ring_right - 0.3}] 2.045 $ring_right [expr {$ring_bottom + 0.3}]
rect metal1 146.6 2.045 146.9 [expr {$bar_top + 0.145}]
rect metal1 146.6 [expr {$bar_top - 0.145}] 148.1 [expr {$bar_top + 0.145}]
rect metal1 175.2 0.6 175.5 [expr {$bar_top + 0.145}]
rect metal1 174.7 [expr {$bar_top - 0.145}] 175.5 [expr {$bar_top + 0.145}]

# RB's foot up to the lower VSS line, through its head's metal2
rect metal3 157.47 2.005 165.33 $vss_lower
rect via2 157.6 2.005 165.2 2.375

# WIDE_SOURCE: both rows' source buses up to RB's top head
set ws_top [expr {$bar_top + 0.3}]
collector {*}$lane(WIDE_SOURCE) [expr {[slot_y $row_y(0) s1] - 0.6}] $ws_top \
    [concat [crossing $row_y(0) s1] [crossing $row_y(1) s1] $bar_top 0.3]
rect metal3 [lindex $lane(WIDE_SOURCE) 0] [expr {$bar_top - 0.3}] 161.6 [expr {$bar_top + 0.3}]
# the generator's heads carry metal2 already
foreach x {159.0 161.0} {
    via via2 metal2 metal3 $x $bar_top
}

# start-up: MSI and MSD on the substrate tie, MSU in a well of its own above them
set msi_x $startup_x
set msd_x [expr {$startup_x + 5.0}]
box ${msi_x}um ${startup_y}um ${msi_x}um ${startup_y}um
magic::gencell sg13g2::sg13_lv_nmos msi w 4 l 1 nf 1 guard 0 botc 0
box ${msd_x}um ${startup_y}um ${msd_x}um ${startup_y}um
magic::gencell sg13g2::sg13_lv_nmos msd w 1 l 1 nf 1 guard 0 botc 0
tie 176.0 0.6 191.0 0.9
rect metal1 175.2 0.6 176.0 0.9
rect metal1 [expr {$msi_x + 1.38}] 0.6 [expr {$msi_x + 1.68}] [expr {$startup_y + 0.3}]
rect metal1 [expr {$msd_x + 1.38}] 0.6 [expr {$msd_x + 1.68}] [expr {$startup_y + 0.3}]

set msu_x 180.0
set msu_y 18.0
box ${msu_x}um ${msu_y}um ${msu_x}um ${msu_y}um
# At w 0.15 the generator puts the gate contact 0.145 um from the diffusion contacts' metal1,
# so the gate contact is moved out, and the short contact pads are lengthened to meet M1.d.
magic::gencell sg13g2::sg13_lv_pmos msu w 0.15 l 10 nf 1 guard 0 botc 0 gate_to_polycont 0.4
foreach x {0.31 10.75} {
    rect metal1 [expr {$msu_x + $x}] $msu_y [expr {$msu_x + $x + 0.3}] [expr {$msu_y + 0.565}]
}
rect nwell 179.4 17.4 192.2 20.9
well_tie 182.0 20.0 190.0 20.3
rect metal1 190.0 20.0 193.6 20.3
rect metal2 [expr {$msu_x + 10.8}] [expr {$msu_y + 0.315}] 193.6 [expr {$msu_y + 0.605}]
stack 1 7 193.5 14.0 198.5 21.0

# MIRROR_GATE down to MSI's drain
set mg_x [expr {$msi_x + 0.15}]
rect metal4 [expr {$mg_x - 0.2}] [expr {$startup_y + 1.8}] [expr {$mg_x + 0.2}] [expr {[slot_y $row_y(1) d3] + 0.25}]
via via3 metal3 metal4 $mg_x [slot_y $row_y(1) d3]
via via2 metal2 metal3 $mg_x [expr {$startup_y + 2.0}]
via via3 metal3 metal4 $mg_x [expr {$startup_y + 2.0}]

# PAIR_GATE down to MSD's gate
set pg_x [expr {$msd_x + 0.84}]
rect metal3 [expr {$pg_x - 0.2}] [expr {$startup_y + 1.2}] [expr {$pg_x + 0.2}] [expr {[slot_y $row_y(1) d1] + 0.4}]
via via2 metal2 metal3 $pg_x [expr {$startup_y + 1.4}]

# START: MSU's drain, MSD's drain, MSI's gate
set start_y [expr {$startup_y + 4.4}]
set start_x [expr {$msu_x + 0.46}]
rect metal2 [expr {$start_x - 0.1}] [expr {$msu_y - 0.4}] [expr {$start_x + 0.1}] [expr {$msu_y + 0.605}]
via via2 metal2 metal3 $start_x [expr {$msu_y - 0.2}]
via via3 metal3 metal4 $start_x [expr {$msu_y - 0.2}]
rect metal4 [expr {$start_x - 0.2}] [expr {$start_y - 0.2}] [expr {$start_x + 0.2}] $msu_y
via via3 metal3 metal4 $start_x $start_y
rect metal3 [expr {$msi_x + 0.64}] [expr {$start_y - 0.2}] [expr {$start_x + 0.2}] [expr {$start_y + 0.2}]
via via2 metal2 metal3 [expr {$msi_x + 0.84}] $start_y
rect metal3 [expr {$msi_x + 0.64}] [expr {$start_y - 0.2}] [expr {$msd_x + 0.35}] [expr {$start_y + 0.2}]
rect metal3 [expr {$msd_x - 0.05}] [expr {$startup_y + 0.5}] [expr {$msd_x + 0.35}] [expr {$start_y + 0.2}]
via via2 metal2 metal3 [expr {$msd_x + 0.15}] [expr {$startup_y + 0.7}]

# MSU's gate to VSS
set gate_x 186.0
via via2 metal2 metal3 $gate_x [expr {$msu_y + 0.935}]
rect metal3 [expr {$gate_x - 0.2}] 0.55 [expr {$gate_x + 0.2}] [expr {$msu_y + 1.135}]
via via2 metal2 metal3 $gate_x 0.75
via via1 metal1 metal2 $gate_x 0.75

# PMOS array
#
# Units of sg13_lv_pmos w 10 l 1 nf 8 at a pitch of 11.7 um, ten rows of sixteen, with a
# two-finger dummy at both ends of every row. Rows go in pairs, the upper one turned upside
# down, so the two rows of a pair face each other with their gate contacts and the pairs share
# n-well tie strips. Column k of a unit is at x0 + 0.46 + 1.38 k, drains on even k. Six metal2
# buses cross every row over the channels and metal3 straps join them from row to row.
set unit_pitch 11.7
set unit_x 6.27
set unit_y 34.0
set pair_pitch 22.8

# The poly of a pair's two rows stays 0.8 um apart, because a dummy's gate goes to VDD while
# the unit facing it is on MIRROR_GATE.
set flip_offset 11.48
set bus_offset [dict create VDD 1.1 NARROW_DRAIN 2.7 IBC 4.3 PAIR_GATE 5.9 MIRROR_GATE 7.5 IBO 9.1]
set drain_net [dict create a NARROW_DRAIN c IBC b PAIR_GATE r MIRROR_GATE o IBO]
set bus_left 2.6
set bus_right 193.5
set array_right 199.0

# MPA a, MPC c, MPB b, MPR r, MPO o, spare dummy x; row 0 at the bottom. The array is
# symmetric about its centre but for MPO's fifth unit, which faces a spare across it.
set mirror_rows {
    xcacabacacbcacax
    cabacacacacacbca
    acacocabacaoacac
    bacacacrracacacb
    xcacbcaoacacacac
    cacacacaxacbcacx
    bcacacarrcacacab
    cacaoacabacocaca
    acbcacacacacabac
    xacacbcacabacacx
}

proc row_y {row} {
    global unit_y pair_pitch flip_offset
    return [expr {$unit_y + $pair_pitch * ($row / 2) + ($row % 2) * $flip_offset}]
}

proc bus_y {row net} {
    global bus_offset
    set offset [dict get $bus_offset $net]
    if {$row % 2} {
        set offset [expr {10.68 - $offset}]
    }
    return [expr {[row_y $row] + $offset}]
}

# gate rail over the contact strip, on the paired side
proc rail_span {row} {
    set y [row_y $row]
    if {$row % 2} {
        return [list [expr {$y - 0.17}] [expr {$y + 0.23}]]
    }
    return [list [expr {$y + 10.45}] [expr {$y + 10.85}]]
}

proc pmos_unit {name x row fingers} {
    set y [row_y $row]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::sg13_lv_pmos $name w 10 l 1 nf $fingers guard 0 conn_gates 1 botc 0 viagate 0 viasrc 0 viadrn 0
    if {$row % 2} {
        select cell $name
        upsidedown
    }
}

# all columns to VDD, and the contact strip to a source column
proc pmos_dummy {name x row fingers} {
    pmos_unit $name $x $row $fingers
    for {set k 0} {$k <= $fingers} {incr k} {
        via via1 metal1 metal2 [expr {$x + 0.46 + 1.38 * $k}] [bus_y $row VDD]
    }
    set xc [expr {$x + 1.84}]
    set y [row_y $row]
    if {$row % 2} {
        rect metal1 [expr {$xc - 0.13}] [expr {$y + 0.2}] [expr {$xc + 0.13}] [expr {$y + 0.5}]
    } else {
        rect metal1 [expr {$xc - 0.13}] [expr {$y + 10.2}] [expr {$xc + 0.13}] [expr {$y + 10.5}]
    }
}

for {set row 0} {$row < 10} {incr row} {
    set pattern [lindex $mirror_rows $row]
    pmos_dummy prow${row}_left [expr {$unit_x - 3.42}] $row 2
    pmos_dummy prow${row}_right [expr {$unit_x + 16 * $unit_pitch}] $row 2
    set runs {}
    set run_start -1
    for {set column 0} {$column < 16} {incr column} {
        set kind [string index $pattern $column]
        set x [expr {$unit_x + $unit_pitch * $column}]
        if {$kind eq "x"} {
            pmos_dummy prow${row}_$column $x $row 8
            if {$run_start >= 0} {
                lappend runs $run_start [expr {$column - 1}]
                set run_start -1
            }
            continue
        }
        pmos_unit prow${row}_$column $x $row 8
        set net [dict get $drain_net $kind]
        for {set k 0} {$k <= 8} {incr k} {
            set target [expr {$k % 2 ? "VDD" : $net}]
            via via1 metal1 metal2 [expr {$x + 0.46 + 1.38 * $k}] [bus_y $row $target]
        }
        if {$run_start < 0} {
            set run_start $column
        }
    }
    if {$run_start >= 0} {
        lappend runs $run_start 15
    }

    # rail pieces over the units, metal2 bridges over the spares
    lassign [rail_span $row] rail_low rail_high
    set rail_mid [expr {($rail_low + $rail_high) / 2.0}]
    set previous_end {}
    foreach {first last} $runs {
        set x1 [expr {$unit_x + $unit_pitch * $first + 0.46}]
        set x2 [expr {$unit_x + $unit_pitch * $last + 11.5}]
        rect metal1 $x1 $rail_low $x2 $rail_high
        if {$previous_end ne ""} {
            rect metal2 [expr {$previous_end - 0.4}] $rail_low [expr {$x1 + 0.4}] $rail_high
            via via1 metal1 metal2 [expr {$previous_end - 0.2}] $rail_mid
            via via1 metal1 metal2 [expr {$x1 + 0.2}] $rail_mid
        }
        set previous_end $x2
    }

    foreach net [dict keys $bus_offset] {
        set yc [bus_y $row $net]
        set right [expr {$net eq "VDD" ? $array_right : $bus_right}]
        rect metal2 $bus_left [expr {$yc - 0.5}] $right [expr {$yc + 0.5}]
    }
}

# n-well ties below, between and above the pairs, in one well
set tie_ys {}
lappend tie_ys [expr {$unit_y - 0.32}]
for {set pair 1} {$pair < 5} {incr pair} {
    lappend tie_ys [expr {$unit_y + $pair_pitch * $pair - 0.32}]
}
lappend tie_ys [expr {[row_y 9] + 10.37 + 0.63}]
foreach yc $tie_ys {
    well_tie $bus_left [expr {$yc - 0.15}] $array_right [expr {$yc + 0.15}]
}
set well_bottom [expr {[lindex $tie_ys 0] - 0.75}]
set well_top [expr {[lindex $tie_ys end] + 0.75}]
rect nwell 2.0 $well_bottom 199.6 $well_top

# metal3 straps from row to row
set strap_bottom 32.6
set strap_top [expr {$well_top - 0.3}]
set strap_x [dict create IBC 21.0 MIRROR_GATE 60.0 PAIR_GATE 62.0 NARROW_DRAIN 64.0 IBO 112.5]
dict for {net x} $strap_x {
    rect metal3 [expr {$x - 0.3}] $strap_bottom [expr {$x + 0.3}] $strap_top
    for {set row 0} {$row < 10} {incr row} {
        via via2 metal2 metal3 $x [bus_y $row $net]
        if {$net eq "MIRROR_GATE"} {
            lassign [rail_span $row] rail_low rail_high
            set rail_mid [expr {($rail_low + $rail_high) / 2.0}]
            via via1 metal1 metal2 $x $rail_mid
            via via2 metal2 metal3 $x $rail_mid
        }
    }
    stack 3 4 [expr {$x - 0.3}] $strap_bottom [expr {$x + 0.3}] [expr {$strap_bottom + 0.8}]
}

# VDD straps at both ends, to the buses and the ties
rect metal3 3.2 $strap_bottom 4.4 $strap_top
stack 3 7 193.0 $strap_bottom 199.0 $strap_top
for {set row 0} {$row < 10} {incr row} {
    foreach x {3.8 193.5 195.0 196.5 198.0} {
        via via2 metal2 metal3 $x [bus_y $row VDD]
    }
}
foreach yc $tie_ys {
    foreach x {3.8 193.5 195.0 196.5 198.0} {
        via via1 metal1 metal2 $x $yc
        via via2 metal2 metal3 $x $yc
    }
}
rect metal7 192.0 0 200.0 $strap_top

# metal4 lanes to the pair rows and the pads
proc lane {x y1 y2 crossings} {
    collector [expr {$x - 0.3}] [expr {$x + 0.3}] $y1 $y2 $crossings
}
set lane_top [expr {$strap_bottom + 0.8}]
lane 60.0 [expr {[slot_y $row_y(0) d3] - 0.3}] $lane_top [concat [crossing $row_y(0) d3] [crossing $row_y(1) d3]]
lane 62.0 [expr {[slot_y $row_y(0) d1] - 0.5}] $lane_top [concat [crossing $row_y(0) d1] [crossing $row_y(1) d1]]
lane 64.0 [expr {[slot_y $row_y(0) d2] - 0.3}] $lane_top [concat [crossing $row_y(0) d2] [crossing $row_y(1) d2]]
rect metal4 20.0 0.3 22.0 $lane_top
rect metal4 111.5 0.3 113.5 $lane_top

# pads on the bottom edge
stack 1 7 1.0 0 7.0 6.0
rect metal1 0 0 1.0 6.0
rect metal1 6.5 $ring_bottom [expr {$ring_left + 0.3}] [expr {$ring_bottom + 0.3}]
stack 4 7 18.3 0.3 23.7 5.7
rect metal7 18.0 0 24.0 6.0
stack 4 7 109.8 0.3 115.2 5.7
rect metal7 109.5 0 115.5 6.0

# inner net labels
label_bus WIDE_SOURCE [expr {$pair_x + 1.0}] $row_y(0) s1
label_bus PAIR_GATE [expr {$pair_x + 1.0}] $row_y(0) d1
label_bus NARROW_DRAIN [expr {$pair_x + 1.0}] $row_y(0) d2
label_bus MIRROR_GATE [expr {$pair_x + 1.0}] $row_y(0) d3
label_net START metal3 [expr {$msi_x + 2.0}] [expr {$start_y - 0.1}] [expr {$msi_x + 3.0}] [expr {$start_y + 0.1}]

# ports
label_net VDD metal7 193.0 1.0 199.0 5.0
label_net VSS metal7 2.0 1.0 6.0 5.0
label_net IBC metal7 19.0 1.0 23.0 5.0
label_net IBO metal7 110.5 1.0 114.5 5.0
set order 1
foreach name {VDD VSS IBC IBO} {
    port $name make $order
    incr order
}

save ensil_iref
gds write ensil_iref
quit -noprompt
