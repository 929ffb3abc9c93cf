# ------------------------------------------------------------------------------
# column.tcl : drawn column slice, 16 bitcells and periphery
# ------------------------------------------------------------------------------

# Run from the folder that is to hold the cells:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc column.tcl
# The kit's search path holds unrelated cells named write_driver and
# sense_amp, so every block is drawn in this session and saved here before
# the column places it.

set here [file dirname [file normalize [info script]]]
foreach block {floorplan bitcell precharge bitline_load write_driver sense_amp} {
    source [file join $here $block.tcl]
}

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------

namespace eval column {
    slice_floorplan
    variable vss_right {4.830 5.000}

    # write-driver D stub on met3, in the write driver's own frame
    variable d_stub {2.950 7.780 3.280 8.530}
}

proc column::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc column::pin {layer name x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc column::place {cell y} {
    box values 0um ${y}um 0um ${y}um
    getcell $cell
}

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

draw_bitcell
draw_precharge
draw_bitline_load
draw_write_driver
draw_sense_amp

# ------------------------------------------------------------------------------
# Column
# ------------------------------------------------------------------------------

cellname create column
load column -silent

namespace eval column {
    place sense_amp    $sense_y
    place write_driver $write_y
    place bitline_load $load_y
    place precharge    $precharge_y
    place_bitcells column 0 $array_y

    # tracks across the spacer that keeps the array's wells clear of the
    # precharge wells
    foreach {name x1 x2} $tracks {
        rect m2 $x1 $spacer_y $x2 $array_y
    }
    rect m2 {*}[lindex $vss_right 0] $spacer_y [lindex $vss_right 1] $array_y

    # D leaves the write-driver stub and crosses the sense amplifier on the
    # column axis, over the VDD track, so that it couples to both latch nodes
    # alike. It jogs back to the stub's x range at the D pin and inside the
    # write driver's empty bottom strip.
    lassign $d_stub dx1 dy1 dx2 dy2
    lassign $sense_amp::d_track axis_left axis_right
    set jog_top [expr {$write_y + $axis_right - $axis_left}]
    rect m3 $dx1 $write_y $dx2 [expr {$write_y + $dy2}]
    rect m3 $axis_left $write_y $dx2 $jog_top
    rect m3 $axis_left 0 $axis_right $jog_top
    rect m3 $axis_left 0 $dx2 0.400
}

# ------------------------------------------------------------------------------
# Ports, in the schematic's order
# ------------------------------------------------------------------------------

namespace eval column {
    for {set row 0} {$row < 16} {incr row} {
        lassign $bitcell::wl_line w1 w2
        set base [expr {$array_y + $row * $bitcell::height}]
        if {$row % 2} {
            set y1 [expr {$base + $bitcell::height - $w2}]
            set y2 [expr {$base + $bitcell::height - $w1}]
        } else {
            set y1 [expr {$base + $w1}]
            set y2 [expr {$base + $w2}]
        }
        pin m1 WL$row 0 $y1 0.200 $y2
    }

    pin m1 PCB 0 [expr {$precharge_y + 1.905}] 0.200 [expr {$precharge_y + 2.195}]
    pin m1 WDE 0 [expr {$write_y + 1.290}] 0.200 [expr {$write_y + 1.580}]
    pin m3 D   [lindex $d_stub 0] 0 [lindex $d_stub 2] 0.400
    pin m1 SAE 0 [expr {$sense_y + 5.155}] 0.200 [expr {$sense_y + 5.415}]
    pin m1 S   1.015 0.100 1.245 0.400
    pin m1 SB  3.755 0.100 3.985 0.400

    foreach name {BL BLB VDD VSS} {
        set x1 [lindex $tracks [expr {[lsearch $tracks $name] + 1}]]
        set x2 [lindex $tracks [expr {[lsearch $tracks $name] + 2}]]
        pin m2 $name $x1 [expr {$top_y - 0.400}] $x2 $top_y
    }
}

select clear
save column
