# ------------------------------------------------------------------------------
# bitcell.tcl : 6T SRAM bitcell with MIM storage capacitor
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

namespace eval bitcell {
    variable pitch      5.000
    variable height     4.250
    variable rows       16
    variable vss_width  0.170
    variable bl_track   {1.100 1.400}
    variable vdd_track  {2.350 2.650}
    variable blb_track  {3.600 3.900}
    variable wl_line    {2.560 2.790}
}

proc bitcell::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paint a rectangle (um) on the BL half and its mirror image on the BLB half.
proc bitcell::pair {layer x1 y1 x2 y2} {
    variable pitch
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$pitch - $x2}] $y1 [expr {$pitch - $x1}] $y2
}

proc bitcell::pin {layer name x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Bitcell
# ------------------------------------------------------------------------------

proc draw_bitcell {} {
    namespace eval bitcell {
        load bitcell -silent
        box values -1um -1um 6um 6um
        erase *
        erase labels

        # nwell column, merges with the rows above and below
        rect nwell 1.570 0.000 3.430 $height

        # ptap butted to the pull-down source
        pair psd    0.280 0.140 1.080 0.480
        pair psc    0.595 0.190 0.765 0.360

        # Pull-down and access diffusion. The access device is lengthened
        # toward BL and the pull-up toward VDD, so the drain boxes in
        # upset.py keep their gate edges.
        pair ndiff  0.280 0.480 1.080 1.190
        pair ndiff  0.660 1.190 1.080 2.385
        pair ndc    0.595 0.560 0.765 0.730
        pair ndc    0.745 0.990 0.915 1.160
        pair ndc    0.745 2.155 0.915 2.325

        # pull-up diffusion
        pair pdiff  1.750 0.350 2.170 1.370
        pair pdc    1.875 0.410 2.045 0.580
        pair pdc    1.875 1.140 2.045 1.310

        # ntap
        rect nsd    2.295 1.830 2.705 2.120
        rect nsc    2.415 1.890 2.585 2.060

        # inverter gates, contacted between the nfet and the pfet
        pair poly   0.150 0.785 1.290 0.935
        pair poly   1.290 0.695 1.560 1.025
        pair poly   1.560 0.635 2.300 1.085
        pair pc     1.340 0.775 1.510 0.945

        # access gates
        pair poly   0.170 1.500 1.210 2.100
        pair pc     0.220 1.715 0.390 1.885

        # local interconnect
        pair li     0.595 0.105 0.765 0.810
        pair li     0.665 0.990 0.995 1.310
        pair li     0.665 1.140 2.125 1.310
        pair li     0.745 2.075 0.915 2.405
        pair li     0.220 1.635 0.390 2.760
        pair li     1.255 0.775 1.595 0.945
        pair li     1.795 0.410 2.585 0.580
        rect li     2.415 0.410 2.585 2.140

        # VSS rail, ties both strips
        rect m1     0.070 0.070 [expr {$pitch - 0.070}] 0.360
        pair mcon   0.595 0.120 0.765 0.290
        pair via1   0.100 0.085 0.360 0.345
        pair m2     0.000 0.085 0.390 0.345

        # bitline contacts
        pair mcon   0.745 2.155 0.915 2.325
        pair m1     0.685 2.110 1.410 2.375
        pair via1   1.120 2.115 1.380 2.375

        # VDD contact
        rect mcon   2.415 1.890 2.585 2.060
        rect m1     2.340 1.845 2.660 2.105
        rect via1   2.370 1.845 2.630 2.105

        # word line
        pair mcon   0.220 2.590 0.390 2.760
        rect m1     0.000 [lindex $wl_line 0] $pitch [lindex $wl_line 1]

        # Both cross-coupling wires must pass the centre line, so Q is
        # routed above the pull-up drains and QB below them on met1.
        pair mcon   1.875 1.140 2.045 1.310
        pair mcon   1.340 0.775 1.510 0.945
        rect m1     1.815 1.050 2.105 1.680
        rect m1     1.815 1.510 3.555 1.680
        rect m1     3.325 0.715 3.555 1.680
        rect m1     1.445 0.500 1.675 1.005
        rect m1     1.445 0.500 3.185 0.670
        pair m1     1.310 0.715 1.540 1.005
        rect m1     2.895 0.500 3.185 1.370

        # storage nodes up to the capacitor
        pair via1   1.830 1.080 2.090 1.340
        pair m2     1.540 0.165 2.210 1.370
        pair via2   1.545 0.210 1.825 0.490

        # The Q landing on met3 must stay 1.34 um from capm (Magic capm.11),
        # which sets the row height.
        rect m3     1.450 0.185 2.185 0.515
        rect via3   1.835 0.190 2.155 0.510
        rect m4     1.830 0.185 2.160 2.100

        # MIM capacitor, capm on Q and the met3 plate on QB
        rect m3     2.815 0.185 3.550 0.515
        rect m3     2.840 0.515 3.170 1.715
        rect m3     1.535 1.715 3.465 3.645
        rect mimcap 1.675 1.855 3.325 3.505
        rect mimcc  1.855 2.035 3.145 3.325
        rect m4     1.830 1.970 3.170 3.390

        # vertical tracks
        rect m2     0.000 0.000 $vss_width $height
        rect m2     [expr {$pitch - $vss_width}] 0.000 $pitch $height
        rect m2     [lindex $bl_track 0] 0.000 [lindex $bl_track 1] $height
        rect m2     [lindex $vdd_track 0] 0.000 [lindex $vdd_track 1] $height
        rect m2     [lindex $blb_track 0] 0.000 [lindex $blb_track 1] $height

        # ports
        pin m2 BL  1.100 3.800 1.400 4.000
        pin m2 BLB 3.600 3.800 3.900 4.000
        pin m2 VDD 2.350 3.800 2.650 4.000
        pin m2 VSS 0.000 3.800 0.170 4.000
        pin m1 WL  0.000 [lindex $wl_line 0] 0.200 [lindex $wl_line 1]

        select clear
        save bitcell
    }
}

# ------------------------------------------------------------------------------
# Column stack
# ------------------------------------------------------------------------------

# Odd rows are flipped about their horizontal axis, so that the capacitors of
# rows 2k and 2k+1 face each other, as do the Q landings of rows 2k+1 and 2k+2.
proc place_bitcells {parent x0 y0} {
    load $parent -silent
    for {set row 0} {$row < $bitcell::rows} {incr row} {
        set y [expr {$y0 + $row * $bitcell::height}]
        box values ${x0}um ${y}um ${x0}um ${y}um
        getcell bitcell
        if {$row % 2} {
            upsidedown
            move to ${x0}um ${y}um
        }
    }
    select clear
}
