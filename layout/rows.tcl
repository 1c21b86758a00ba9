proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# single cut with 0.4 um pads, centred at (x, y)
proc via {cut lower upper x y} {
    rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# metals low to high over a box, cuts between
proc stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level <= $high} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        # Magic grids the cuts inside the painted area with a border of 5 nm on via1 to via4,
        # 0.1 um on TopVia1 and 0.5 um on TopVia2, so the area shrinks to meet each enclosure.
        # A smaller area gets no cut at all and no warning, hence the check.
        set inset [expr {$level <= 4 ? 0.06 : ($level == 5 ? 0.32 : 0.0)}]
        set least [expr {$level <= 4 ? 0.32 : ($level == 5 ? 1.26 : 1.9)}]
        if {$x2 - $x1 < $least || $y2 - $y1 < $least} {
            error "stack: ($x1, $y1) to ($x2, $y2) is too small for via$level"
        }
        rect via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

proc tie {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sg13g2::subconn_draw
    rect metal1 $x1 $y1 $x2 $y2
}

# n-well tie, painted as subconn_draw paints a substrate tie
proc well_tie {x1 y1 x2 y2} {
    rect nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    rect nsc $x1 $y1 $x2 $y2
    rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect metal1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
}

proc label_net {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# unit groups in rows
#
# A cell sets pitch, slot (each bus slot's centre and width relative to the row, and its
# layer), tie_below and tie_above before it draws a row. Drains and sources leave a group in
# opposite directions on metal2, and the generator puts each terminal's vias at the end its
# stripes leave from. Stripe k of a group is at x0 + 0.05 + 0.51 k, drains on even k.

proc slot_y {y0 name} {
    global slot
    return [expr {$y0 + [lindex [dict get $slot $name] 0]}]
}

proc crossing {y0 name} {
    global slot
    lassign [dict get $slot $name] centre width
    return [list [expr {$y0 + $centre}] [expr {$width / 2.0}]]
}

proc bus {x1 x2 y0 name} {
    global slot
    lassign [crossing $y0 $name] yc half
    rect [lindex [dict get $slot $name] 2] $x1 [expr {$yc - $half}] $x2 [expr {$yc + $half}]
}

proc stripe_to {x0 y0 k target} {
    global tie_below slot
    set xs [expr {$x0 + 0.05 + 0.51 * $k}]
    set xc [expr {$xs + 0.1}]
    if {$target eq "tie"} {
        set yb [expr {$y0 + $tie_below}]
    } else {
        set yb [slot_y $y0 $target]
    }
    if {$yb < $y0} {
        rect metal2 $xs [expr {$yb - 0.1}] [expr {$xs + 0.2}] [expr {$y0 + 0.6}]
    } else {
        rect metal2 $xs [expr {$y0 + 0.76}] [expr {$xs + 0.2}] [expr {$yb + 0.1}]
    }
    if {$target eq "tie"} {
        via via1 metal1 metal2 $xc $yb
    } else {
        via via2 metal2 metal3 $xc $yb
        if {[lindex [dict get $slot $target] 2] eq "metal4"} {
            via via3 metal3 metal4 $xc $yb
        }
    }
}

# gate riser on metal1 over the second finger's source column, clear of the drain stripes
proc gate_to {x0 y0 target} {
    global tie_above
    set xc [expr {$x0 + 0.66}]
    if {$target eq "tie"} {
        set yg [expr {$y0 + $tie_above}]
    } else {
        set yg [slot_y $y0 $target]
    }
    rect metal1 [expr {$xc - 0.15}] [expr {$y0 + 1.32}] [expr {$xc + 0.15}] $yg
    if {$target ne "tie"} {
        via via1 metal1 metal2 $xc $yg
        via via2 metal2 metal3 $xc $yg
    }
}

# A dummy's sources and drains join on metal1 below it and go down to the tie strip, and its
# gate goes up to the next one, so it is shorted to VSS.
proc dummy_wiring {x0 y0} {
    global tie_below
    for {set k 0} {$k < 5} {incr k} {
        set xm [expr {$x0 + 0.51 * $k}]
        rect metal1 $xm [expr {$y0 - 0.55}] [expr {$xm + 0.3}] [expr {$y0 + 0.3}]
    }
    rect metal1 $x0 [expr {$y0 - 0.55}] [expr {$x0 + 2.34}] [expr {$y0 - 0.25}]
    set xc [expr {$x0 + 1.17}]
    rect metal1 [expr {$xc - 0.15}] [expr {$y0 + $tie_below}] [expr {$xc + 0.15}] [expr {$y0 - 0.4}]
    gate_to $x0 $y0 tie
}

# roles: source, drain and gate target of each kind of group, and its fingers (4 if not given)
proc draw_row {prefix x y pattern roles {vias {viasrc +1 viadrn -1}}} {
    global pitch
    set column 0
    foreach kind [split $pattern ""] {
        set x0 [expr {$x + $pitch * $column}]
        box ${x0}um ${y}um ${x0}um ${y}um
        if {$kind eq "d"} {
            magic::gencell sg13g2::sg13_lv_nmos ${prefix}_$column w 1 l 0.13 nf 4 guard 0 conn_gates 1 botc 0 viagate 0 viasrc 0 viadrn 0
            dummy_wiring $x0 $y
        } else {
            lassign [dict get $roles $kind] source drain gate fingers
            if {$fingers eq ""} {
                set fingers 4
            }
            # a group of fewer fingers keeps the row's finger grid, centred in its place
            set x0 [expr {$x0 + 0.51 * (4 - $fingers) / 2}]
            box ${x0}um ${y}um ${x0}um ${y}um
            magic::gencell sg13g2::sg13_lv_nmos ${prefix}_$column w 1 l 0.13 nf $fingers guard 0 conn_gates 1 botc 0 viagate 0 {*}$vias
            for {set k 0} {$k <= $fingers} {incr k} {
                stripe_to $x0 $y $k [expr {$k % 2 ? $source : $drain}]
            }
            gate_to $x0 $y $gate
            # a diode's gate via sits 0.11 um from its first drain via, so the two are joined
            if {$gate eq $drain} {
                set yc [slot_y $y $drain]
                rect metal2 [expr {$x0 - 0.05}] [expr {$yc - 0.2}] [expr {$x0 + 2.39}] [expr {$yc + 0.2}]
            }
        }
        incr column
    }
}

proc ring {x1 y1 x2 y2} {
    tie $x1 $y1 $x2 [expr {$y1 + 0.3}]
    tie $x1 [expr {$y2 - 0.3}] $x2 $y2
    tie $x1 $y1 [expr {$x1 + 0.3}] $y2
    tie [expr {$x2 - 0.3}] $y1 $x2 $y2
}

# metal4 lane with vias to its buses
proc collector {x1 x2 y1 y2 crossings} {
    rect metal4 $x1 $y1 $x2 $y2
    foreach {yc half} $crossings {
        rect via3 [expr {$x1 + 0.1}] [expr {$yc - $half + 0.1}] [expr {$x2 - 0.1}] [expr {$yc + $half - 0.1}]
    }
}

proc resistor {name width length x y} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::rppd $name w $width l $length bar 0 guard 0
}

# label on a row bus, for the flat extracted netlist
proc label_bus {name x y0 slot_name} {
    global slot
    set yc [slot_y $y0 $slot_name]
    label_net $name [lindex [dict get $slot $slot_name] 2] $x [expr {$yc - 0.1}] [expr {$x + 1.0}] [expr {$yc + 0.1}]
}

# via2 over the tie end of every source stripe of one kind of group, so that a metal3 line over
# the tie strip carries the group's current and the strip only ties
proc sources_up {x y pattern kind {fingers 4}} {
    global pitch tie_below
    set yb [expr {$y + $tie_below}]
    set column 0
    foreach each [split $pattern ""] {
        if {$each eq $kind} {
            set x0 [expr {$x + $pitch * $column + 0.51 * (4 - $fingers) / 2}]
            for {set k 1} {$k <= $fingers} {incr k 2} {
                via via2 metal2 metal3 [expr {$x0 + 0.15 + 0.51 * $k}] $yb
            }
        }
        incr column
    }
}
