# ------------------------------------------------------------------------------
# core.tcl : array core, drawn blocks placed by abutment
# ------------------------------------------------------------------------------

# Run from build/layout after column.tcl, replica_column.tcl and
# row_decoder.tcl, whose cells it places as saved there. The core keeps the
# column's frame: column 0 starts at x = 0 and the row decoder lies to its
# left.

set here [file dirname [file normalize [info script]]]
source [file join $here floorplan.tcl]

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------

namespace eval core {
    slice_floorplan
    variable columns        16
    variable rows           16
    variable replica_x      80.000
    variable replica_width  15.800

    # supply straps on met3 above the array, y ranges
    variable vdd_strap  {124.300 124.800}
    variable vss_strap  {125.100 125.600}

    # met2 supply tracks that reach the top edge, x ranges: the decoder's
    # straps, each column's VDD track, the VSS pair where two columns meet
    # (their full-height parts, clear of the via landings beside them) and
    # the replica strip's tracks
    variable decoder_vss {-25.400 -24.400}
    variable decoder_vdd {-24.000 -23.000}
    variable column_vdd  {2.350 2.650}
    variable column_vss  {-0.170 0.170}
    variable replica_vss {0.000 0.450}
    variable replica_vdd {0.590 0.990}
}

# Ports of a saved block, as name -> {layer x1 y1 x2 y2} in um. The .mag is
# read as text, because Magic's label search needs a window.
proc core::block_pins {cell} {
    set file [open $cell.mag]
    set text [read $file]
    close $file
    regexp {magscale (\d+) (\d+)} $text -> numerator denominator
    set unit [expr {0.01 * $numerator / $denominator}]
    set pins [dict create]
    foreach {-> layer x1 y1 x2 y2 name} [regexp -all -inline -line \
            {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $text] {
        dict set pins $name [list $layer \
            [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
    }
    return $pins
}

proc core::rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc core::pin {layer name x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# A block's port, labelled again in the core under a name of its own
proc core::lift {pins port name {x 0}} {
    lassign [dict get $pins $port] layer x1 y1 x2 y2
    pin $layer $name [expr {$x + $x1}] $y1 [expr {$x + $x2}] $y2
}

# Via from a met2 track onto a met3 strap, centred on (x, y)
proc core::via2_at {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect via2   [expr {$x - 0.140}] [expr {$y - 0.140}] [expr {$x + 0.140}] [expr {$y + 0.140}]
    rect metal3 [expr {$x - 0.200}] [expr {$y - 0.200}] [expr {$x + 0.200}] [expr {$y + 0.200}]
}

# A supply track carried up from the top edge onto its strap
proc core::riser {x1 x2 strap} {
    variable top_y
    lassign $strap y1 y2
    rect metal2 $x1 $top_y $x2 $y2
    via2_at [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
}

proc core::place {cell x} {
    box values 0um 0um 0um 0um
    getcell $cell child 0 0 parent ${x}um 0
}

# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

namespace eval core {
    set decoder_pins [block_pins row_decoder]
    set column_pins  [block_pins column]
    set replica_pins [block_pins replica_column]
}

cellname create core
load core -silent

namespace eval core {
    place row_decoder 0
    for {set index 0} {$index < $columns} {incr index} {
        place column [expr {$index * $pitch}]
    }
    place replica_column $replica_x
}

# ------------------------------------------------------------------------------
# Supply straps
# ------------------------------------------------------------------------------

# Nothing joins the decoder's supplies to the columns', nor VDD of column 15
# to the replica column, and VSS meets across the decoder's edge only through
# the substrate. Two met3 straps above the array join every supply track.
namespace eval core {
    set right [expr {$replica_x + $replica_width}]
    rect metal3 [lindex $decoder_vss 0] [lindex $vdd_strap 0] $right [lindex $vdd_strap 1]
    rect metal3 [lindex $decoder_vss 0] [lindex $vss_strap 0] $right [lindex $vss_strap 1]

    riser {*}$decoder_vss $vss_strap
    riser {*}$decoder_vdd $vdd_strap
    for {set index 0} {$index <= $columns} {incr index} {
        set x [expr {$index * $pitch}]
        if {$index < $columns} {
            riser [expr {$x + [lindex $column_vdd 0]}] [expr {$x + [lindex $column_vdd 1]}] $vdd_strap
        }
        if {$index > 0 && $index < $columns} {
            riser [expr {$x + [lindex $column_vss 0]}] [expr {$x + [lindex $column_vss 1]}] $vss_strap
        }
    }
    riser [expr {$replica_x + [lindex $replica_vss 0]}] [expr {$replica_x + [lindex $replica_vss 1]}] $vss_strap
    riser [expr {$replica_x + [lindex $replica_vdd 0]}] [expr {$replica_x + [lindex $replica_vdd 1]}] $vdd_strap
}

# ------------------------------------------------------------------------------
# Ports, in the schematic's order
# ------------------------------------------------------------------------------

namespace eval core {
    foreach name {A0 A1 A2 A3 WLEN WLDUM} {
        lift $decoder_pins $name $name
    }
    for {set row 0} {$row < $rows} {incr row} {
        lift $decoder_pins WL$row WL$row
    }

    # control straps, where column 0 meets the decoder
    foreach name {PCB WDE SAE} {
        lift $column_pins $name $name
    }

    foreach port {D S SB} {
        for {set index 0} {$index < $columns} {incr index} {
            lift $column_pins $port $port$index [expr {$index * $pitch}]
        }
    }

    foreach name {RWL0 RWL1 RWL2 RWL3 RWL4 RBL} {
        lift $replica_pins $name $name $replica_x
    }

    lassign $decoder_vss x1
    pin metal3 VDD $x1 [lindex $vdd_strap 0] [expr {$x1 + 1.000}] [lindex $vdd_strap 1]
    pin metal3 VSS $x1 [lindex $vss_strap 0] [expr {$x1 + 1.000}] [lindex $vss_strap 1]
}

select clear
save core
