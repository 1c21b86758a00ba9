drc off

# both cells as built, kept as their GDS; a device cell that both files hold has the same name
# and the same shapes in each, and Magic warns that it already exists and keeps the first
gds readonly true
gds rescale false
gds read ensil_rf.gds
gds read ensil_iref.gds

load ensil_amp -silent
snap internal
source [file join [file dirname [info script]] rows.tcl]

proc place {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
}

# ensil_rf below, the reference 20 um above its top edge, which follows ensil_rf's bounding box
place ensil_rf 0 0
units microns
set rf_top [lindex [box values] 3]
set iref_y [expr {$rf_top + 20.0}]
place ensil_iref 0 $iref_y

# TopMetal2 straps from each top-edge pad of ensil_rf to the pad above it
set straps {
    VSS 1.0 7.0
    IBC 18.0 24.0
    IBO 109.5 115.5
    VDD 192.0 200.0
}
foreach {name x1 x2} $straps {
    rect metal7 $x1 [expr {$rf_top - 4.0}] $x2 [expr {$iref_y + 4.0}]
    box ${x1}um [expr {$rf_top + 8.0}]um ${x2}um [expr {$rf_top + 12.0}]um
    label $name c metal7
}

# ports on ensil_rf's pads
foreach {name x1 y1 x2 y2} {
    GIN 1.0 70.0 11.0 80.0
    SRC 1.0 1.0 13.0 13.0
    VSSRF 1.0 22.0 11.0 32.0
    DRN 189.0 70.0 199.0 80.0
    OUT 171.0 139.0 181.0 149.0
} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c metal7
}
set order 1
foreach name {VDD VSS VSSRF GIN SRC DRN OUT} {
    port $name make $order
    incr order
}

save ensil_amp
gds write ensil_amp
quit -noprompt
