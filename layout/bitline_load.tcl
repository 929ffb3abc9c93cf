# ----------------------------------------------------------------------------
# bitline_load.tcl : bitline load capacitor layout
# ----------------------------------------------------------------------------

# Paints a rectangle raised by lift and, if flip is set, mirrored about the
# column axis.
proc bitline_load_box {layer x1 y1 x2 y2 {lift 0} {flip 0}} {
    if {$flip} {
        set left [expr {5.000 - $x2}]
        set x2   [expr {5.000 - $x1}]
        set x1   $left
    }
    box values [format %.3fum $x1] [format %.3fum [expr {$y1 + $lift}]] \
               [format %.3fum $x2] [format %.3fum [expr {$y2 + $lift}]]
    paint $layer
}

# One capacitor with its top plate strap down to the bitline track on the
# left and its bottom plate tied to both VSS strips.
proc bitline_load_unit {lift flip} {
    # bitline via stack
    bitline_load_box via2     1.110 1.370 1.390 1.650 $lift $flip
    bitline_load_box metal3   1.060 1.190 1.440 1.830 $lift $flip
    bitline_load_box via3     1.090 1.350 1.410 1.670 $lift $flip
    bitline_load_box metal4   0.920 0.920 2.100 2.100 $lift $flip
    bitline_load_box via4     0.920 0.920 2.100 2.100 $lift $flip

    # capacitor
    # The bottom plate stops 0.6 um short of each side to keep the 1.2 um
    # plate spacing (cap2m.2b) to the next column. The top plate starts
    # 1.34 um above the via stack's met4 (cap2m.11).
    bitline_load_box metal4         0.600 2.500 4.400 11.380 $lift $flip
    bitline_load_box mimcap2        1.000 3.440 4.000 11.240 $lift $flip
    bitline_load_box mimcap2contact 1.010 3.450 3.990 11.230 $lift $flip
    bitline_load_box metal5         0.800 0.800 4.200 11.350 $lift $flip

    # bottom plate ties, below the top plate to keep via3 clear of it
    foreach side {0 1} {
        set mirror [expr {$flip ^ $side}]
        bitline_load_box metal2 0.000 2.575 0.935 2.945 $lift $mirror
        bitline_load_box via2   0.610 2.620 0.890 2.900 $lift $mirror
        bitline_load_box metal3 0.580 2.440 0.960 3.080 $lift $mirror
        bitline_load_box via3   0.610 2.600 0.930 2.920 $lift $mirror
    }
}

proc draw_bitline_load {} {
    # ------------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------------
    set pitch      5.000
    set unit       12.150
    set height     [expr {2 * $unit}]
    set vss_width  0.170
    set bl_left    1.100
    set bl_right   1.400
    set vdd_left   2.350
    set vdd_right  2.650

    # The cell is created in memory before it is loaded, so that a kit cell
    # of the same name on the search path is never picked up.
    cellname create bitline_load
    load bitline_load
    box values -10um -10um 40um 40um
    erase *
    erase labels

    # ------------------------------------------------------------------------
    # Capacitors
    # ------------------------------------------------------------------------
    # BL below, BLB above as its mirror image
    bitline_load_unit 0.000 0
    bitline_load_unit $unit 1

    # ------------------------------------------------------------------------
    # Column tracks
    # ------------------------------------------------------------------------
    foreach flip {0 1} {
        bitline_load_box metal2 0.000    0.000 $vss_width $height 0 $flip
        bitline_load_box metal2 $bl_left 0.000 $bl_right  $height 0 $flip
    }
    bitline_load_box metal2 $vdd_left 0.000 $vdd_right $height

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    bitline_load_box metal2 $bl_left 0 $bl_right $height
    label BL center metal2
    bitline_load_box metal2 $bl_left 0 $bl_right $height 0 1
    label BLB center metal2
    bitline_load_box metal2 0 0 $vss_width $height
    label VSS center metal2
    bitline_load_box metal2 0 0 $vss_width $height 0 1
    label VSS center metal2

    select clear
    box values 0 0 0 0
    save bitline_load
}
