# ------------------------------------------------------------------------------
# replica_column.tcl : two replica slices and the segment load strip
# ------------------------------------------------------------------------------

# Run from the folder that is to hold the cells, as column.tcl.
# The wordline, WDE and SAE straps of the replica variants stop 0.07 um inside
# each edge, since a full-pitch strap would join the data column or the other
# slice when abutted.

set here [file dirname [file normalize [info script]]]
foreach block {floorplan bitcell precharge bitline_load write_driver sense_amp} {
    source [file join $here $block.tcl]
}

# ------------------------------------------------------------------------------
# Floorplan (um), left to right
# ------------------------------------------------------------------------------

namespace eval replica {
    slice_floorplan
    variable rows        16

    # strip of segment loads, then the first and second slice
    variable strip       5.800
    variable first_x     $strip
    variable second_x    [expr {$strip + $pitch}]

    # segments: name and rows
    variable segments {
        RWL0 {0}
        RWL1 {1}
        RWL2 {2 3}
        RWL3 {4 5 6 7}
        RWL4 {8 9 10 11 12 13 14 15}
    }

    # Dummy access gates of each segment, as finger widths (um) at VSS and at
    # VDD. The totals are spice/replica_column.spice's xlow and xhigh.
    variable dummies {
        RWL0 {{2.31 2.31}     {2.66 2.66 2.66}}
        RWL1 {{2.31 2.31}     {2.66 2.66 2.66}}
        RWL2 {{2.10 2.10}     {2.52 2.52 2.52}}
        RWL3 {{1.89 1.89}     {3.15 3.15}}
        RWL4 {{2.52}          {2.10 2.10}}
    }

    # strip met2: VSS at the left edge, VDD, segment lanes between VSS
    # shields, VSS at the right edge
    variable strip_vss   {0.000 0.450}
    variable strip_vdd   {0.590 0.990}
    variable lane_x0     1.130
    variable lane_width  {0.500 0.500 0.500 0.400 0.400}
    variable shield      0.140
    variable gap         0.140

    # Dummy devices (y of the VSS and VDD device) sit below the array, or in
    # the gaps between straps where no bridge crosses their met1. Each lane
    # runs on past its last bridge to the given top, which sets its wire.
    variable places {
        RWL0 {1.000 5.800}
        RWL1 {11.000 15.800}
        RWL2 {21.000 25.800}
        RWL3 {31.000 35.800}
        RWL4 {87.700 96.300}
    }
    variable lane_top {79.500 89.800 92.500 89.600 122.600}

    # strip device columns
    variable spine       {1.000 1.350}
    variable diff_x      1.600
}

proc replica::rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc replica::pin {layer name x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc replica::place {cell x y {flip 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    if {$flip} {
        upsidedown
        move to ${x}um ${y}um
    }
}

# Wordline strap of a row, in block y
proc replica::strap_y {row} {
    variable array_y
    lassign $bitcell::wl_line w1 w2
    set base [expr {$array_y + $row * $bitcell::height}]
    if {$row % 2} {
        return [list [expr {$base + $bitcell::height - $w2}] [expr {$base + $bitcell::height - $w1}]]
    }
    return [list [expr {$base + $w1}] [expr {$base + $w2}]]
}

# Trims a full-pitch met1 strap to 0.07 um inside each edge of a 5 um cell.
proc replica::trim_strap {y1 y2} {
    box values 0um ${y1}um 0.07um ${y2}um
    erase m1
    box values 4.93um ${y1}um 5um ${y2}um
    erase m1
}

# ------------------------------------------------------------------------------
# Blocks and replica variants
# ------------------------------------------------------------------------------

draw_bitcell
draw_precharge
draw_bitline_load
draw_write_driver
draw_sense_amp

# Replica cell: QB tied to VDD through the VDD li strap under QB's met1, so
# that Q reads 0 through the access device and MPD1 in series.
load bitcell -silent
cellname rename bitcell replica_bitcell
namespace eval replica {
    trim_strap {*}$bitcell::wl_line
    rect mcon 2.415 0.530 2.585 0.700
    rect m1   2.355 0.500 2.645 0.730
    box values 0um [lindex $bitcell::wl_line 0]um 0.2um [lindex $bitcell::wl_line 1]um
    erase labels
    box values 0.07um [lindex $bitcell::wl_line 0]um 0.27um [lindex $bitcell::wl_line 1]um
    label WL c m1
    port make
}
select clear
save replica_bitcell

# Write driver: WDE strap tied to the tap's VSS pad, D tied to VSS on met3
# through a via onto a widened VSS track. The variants keep no labels, since
# their tracks are joined and named in the replica column.
load write_driver
cellname rename write_driver replica_write_driver
namespace eval replica {
    trim_strap 1.290 1.580
    rect m1   0.070 1.065 0.400 1.290
    rect m2   4.550 2.200 5.000 2.700
    rect via2 4.620 2.310 4.900 2.590
    rect m3   4.595 2.285 4.925 2.615
    rect m3   2.950 2.285 4.925 2.615
    rect m3   2.950 2.285 3.280 7.780
    box values -1um -1um 6um 13um
    erase labels
}
select clear
save replica_write_driver

# Sense amplifier: SAE strap tied to the ground bus, so the isolation
# devices stay on and the latch stays off.
load sense_amp
cellname rename sense_amp replica_sense_amp
namespace eval replica {
    trim_strap 5.155 5.415
    rect m1 0.070 3.330 0.370 5.155
    box values -1um -1um 6um 14um
    erase labels
}
select clear
save replica_sense_amp

# ------------------------------------------------------------------------------
# Replica column
# ------------------------------------------------------------------------------

cellname create replica_column
load replica_column -silent

namespace eval replica {
    foreach x [list $first_x $second_x] {
        place replica_sense_amp    $x $sense_y
        place replica_write_driver $x $write_y
        place bitline_load         $x $load_y
        place precharge            $x $precharge_y
        for {set row 0} {$row < $rows} {incr row} {
            place replica_bitcell $x [expr {$array_y + $row * $bitcell::height}] [expr {$row % 2}]
        }

        # tracks across the spacer
        foreach {name x1 x2} $tracks {
            rect m2 [expr {$x + $x1}] $spacer_y [expr {$x + $x2}] $array_y
        }
        rect m2 [expr {$x + 4.830}] $spacer_y [expr {$x + $pitch}] $array_y

        # BLB tied to VDD in the spacer
        rect m2 [expr {$x + 2.350}] 55.450 [expr {$x + 3.900}] 55.850

        # VDD joined across the slices on met1
        rect via1 [expr {$x + 2.370}] 55.450 [expr {$x + 2.630}] 55.710
    }

    # Second slice: every strap tied down to its own VSS rail
    for {set row 0} {$row < $rows} {incr row} {
        set base [expr {$array_y + $row * $bitcell::height}]
        lassign [strap_y $row] s1 s2
        if {$row % 2} {
            rect m1 [expr {$second_x + 0.070}] $s1 [expr {$second_x + 0.370}] [expr {$base + 4.180}]
        } else {
            rect m1 [expr {$second_x + 0.070}] [expr {$base + 0.070}] [expr {$second_x + 0.370}] $s2
        }
    }

    # RBL: the two BL tracks joined on met3 in the spacer
    foreach x [list $first_x $second_x] {
        rect via2 [expr {$x + 1.110}] 55.360 [expr {$x + 1.390}] 55.640
    }
    rect m3 [expr {$first_x + 1.085}] 55.335 [expr {$second_x + 1.415}] 55.665

    # VDD across the strip and both slices
    rect m1 [expr {[lindex $strip_vdd 0] + 0.010}] 55.420 [expr {$second_x + 2.660}] 55.740
    rect via1 [expr {[lindex $strip_vdd 0] + 0.070}] 55.450 [expr {[lindex $strip_vdd 0] + 0.330}] 55.710

    # PCB continues across the strip to the data column
    rect m1 0 [expr {$precharge_y + 1.905}] $strip [expr {$precharge_y + 2.195}]
}

# ------------------------------------------------------------------------------
# Segment strip
# ------------------------------------------------------------------------------

namespace eval replica {
    # lanes and shields
    set lanes {}
    set x $lane_x0
    foreach width $lane_width {
        lappend lanes [list $x [expr {$x + $width}]]
        set x [expr {$x + $width + $gap}]
        lappend shields [list $x [expr {$x + $shield}]]
        set x [expr {$x + $shield + $gap}]
    }
    set shields [lrange $shields 0 end-1]
    set right_vss [expr {[lindex $lanes end 1] + $gap}]
    if {$right_vss > $strip - 0.170} {
        error "segment lanes overrun the strip"
    }

    rect m2 {*}[lindex $strip_vss 0] 0 [lindex $strip_vss 1] $top_y
    rect m2 [lindex $strip_vdd 0] 0.200 [lindex $strip_vdd 1] $top_y
    rect m2 $right_vss 0 $strip $top_y
    foreach s $shields {
        rect m2 [lindex $s 0] 0 [lindex $s 1] $top_y
    }

    # shields joined to the right VSS track above and below the lanes
    rect m2 [lindex $shields 0 0] 0 $strip 0.400
    rect m2 [lindex $shields 0 0] [expr {$top_y - 0.400}] $strip $top_y

    # both VSS tracks joined on met1 below the lanes
    rect m1 0.140 0.060 [expr {$strip - 0.070}] 0.350
    rect via1 0.170 0.075 0.430 0.335
    rect via1 [expr {$strip - 0.360}] 0.075 [expr {$strip - 0.100}] 0.335
}

# A via1 on a met2 lane or track, centred at x, inside a met1 pad from y1 to y2
proc replica::lane_via {x y1 y2} {
    rect via1 [expr {$x - 0.130}] [expr {$y1 + 0.015}] [expr {$x + 0.130}] [expr {$y2 - 0.015}]
}

# One dummy device at y0: a gate pad and spine on the left, fingers across
# an ndiff column, every diffusion row tied to the supply track, and a tap
# above. Returns the top of the tap.
proc replica::dummy {y0 fingers supply lane} {
    variable spine
    variable diff_x
    variable strip_vss
    variable strip_vdd
    set lane_x [expr {([lindex $lane 0] + [lindex $lane 1]) / 2}]
    set width  [tcl::mathfunc::max {*}$fingers]
    set right  [expr {$diff_x + $width}]

    # gate pad, up to its lane
    rect poly [lindex $spine 0] $y0 1.400 [expr {$y0 + 0.350}]
    rect pc   1.115 [expr {$y0 + 0.090}] 1.285 [expr {$y0 + 0.260}]
    rect li   1.035 [expr {$y0 + 0.090}] 1.365 [expr {$y0 + 0.260}]
    rect mcon 1.115 [expr {$y0 + 0.090}] 1.285 [expr {$y0 + 0.260}]
    rect m1   1.050 [expr {$y0 + 0.030}] [expr {$lane_x + 0.160}] [expr {$y0 + 0.320}]
    lane_via $lane_x [expr {$y0 + 0.030}] [expr {$y0 + 0.320}]

    # fingers and diffusion rows
    set y [expr {$y0 + 0.500}]
    set bottom $y
    set count [llength $fingers]
    for {set k 0} {$k <= $count} {incr k} {
        set row_top [expr {$y + 0.290}]
        if {$k < $count} {
            set finger [lindex $fingers $k]
            rect poly [lindex $spine 0] $row_top [expr {$diff_x + $finger + 0.130}] [expr {$row_top + 0.600}]
        }

        # contacts along the row, li out to the supply
        set last $diff_x
        for {set cx [expr {$diff_x + 0.060}]} {$cx + 0.230 <= $right + 0.001} {set cx [expr {$cx + 0.340}]} {
            rect ndc $cx [expr {$y + 0.060}] [expr {$cx + 0.170}] [expr {$y + 0.230}]
            set last [expr {$cx + 0.170}]
        }
        if {$supply eq "VSS"} {
            rect li   0.520 [expr {$y + 0.060}] [expr {$last + 0.080}] [expr {$y + 0.230}]
            rect mcon 0.550 [expr {$y + 0.060}] 0.720 [expr {$y + 0.230}]
            rect m1   0.140 $y 0.750 $row_top
            lane_via [expr {[lindex $strip_vss 1] - 0.150}] $y $row_top
        } else {
            rect li   0.950 [expr {$y + 0.060}] [expr {$last + 0.080}] [expr {$y + 0.230}]
            rect mcon 0.980 [expr {$y + 0.060}] 1.150 [expr {$y + 0.230}]
            rect m1   0.630 $y 1.180 $row_top
            lane_via [expr {([lindex $strip_vdd 0] + [lindex $strip_vdd 1]) / 2}] $y $row_top
        }
        set y [expr {$row_top + 0.600}]
    }
    set top [expr {$y - 0.600}]
    rect ndiff $diff_x $bottom $right $top
    rect poly [lindex $spine 0] $y0 [lindex $spine 1] [expr {$top - 0.290}]

    # substrate tap
    set tap [expr {$top + 0.350}]
    rect psd  $diff_x $tap [expr {$diff_x + 1.000}] [expr {$tap + 0.410}]
    rect psc  [expr {$diff_x + 0.120}] [expr {$tap + 0.120}] [expr {$diff_x + 0.290}] [expr {$tap + 0.290}]
    rect psc  [expr {$diff_x + 0.710}] [expr {$tap + 0.120}] [expr {$diff_x + 0.880}] [expr {$tap + 0.290}]
    rect li   0.520 [expr {$tap + 0.120}] [expr {$diff_x + 0.960}] [expr {$tap + 0.290}]
    rect mcon 0.550 [expr {$tap + 0.120}] 0.720 [expr {$tap + 0.290}]
    rect m1   0.140 [expr {$tap + 0.060}] 0.750 [expr {$tap + 0.350}]
    lane_via [expr {[lindex $strip_vss 1] - 0.150}] [expr {$tap + 0.060}] [expr {$tap + 0.350}]
    return [expr {$tap + 0.410}]
}

# ------------------------------------------------------------------------------
# Segments: dummy gates, lanes and bridges into the first slice
# ------------------------------------------------------------------------------

namespace eval replica {
    set index 0
    foreach {name rows_of} $segments {
        set lane [lindex $lanes $index]
        lassign [dict get $dummies $name] low high
        lassign [dict get $places $name] y_low y_high
        dummy $y_low  $low  VSS $lane
        dummy $y_high $high VDD $lane

        # bridges from the lane into the first slice's straps
        set lane_x [expr {([lindex $lane 0] + [lindex $lane 1]) / 2}]
        foreach row $rows_of {
            lassign [strap_y $row] s1 s2
            rect m1 [expr {$lane_x - 0.160}] [expr {$s1 - 0.030}] [expr {$first_x + 0.300}] [expr {$s2 + 0.030}]
            lane_via $lane_x [expr {$s1 - 0.030}] [expr {$s2 + 0.030}]
            if {$s2 + 0.200 > [lindex $lane_top $index]} {
                error "$name lane ends below its last bridge"
            }
        }
        set top [lindex $lane_top $index]
        rect m2 [lindex $lane 0] $y_low [lindex $lane 1] $top
        pin m2 $name [lindex $lane 0] [expr {$top - 0.400}] [lindex $lane 1] $top
        incr index
    }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

namespace eval replica {
    pin m1 PCB 0 [expr {$precharge_y + 1.905}] 0.200 [expr {$precharge_y + 2.195}]
    pin m2 RBL [expr {$first_x + 1.100}] [expr {$top_y - 0.400}] [expr {$first_x + 1.400}] $top_y
    pin m2 VDD [lindex $strip_vdd 0] [expr {$top_y - 0.400}] [lindex $strip_vdd 1] $top_y
    pin m2 VSS [lindex $strip_vss 0] [expr {$top_y - 0.400}] [lindex $strip_vss 1] $top_y
}

select clear
save replica_column
