#==============================================================================
# sense_amp.tcl  Latch sense amplifier layout for one column
#==============================================================================

namespace eval sense_amp {

    # Column floorplan
    variable pitch      5.000
    variable center     2.500
    variable height    12.750
    variable vss_left  {0.000 0.170}
    variable vss_right {4.830 5.000}
    variable bl_track  {1.100 1.400}
    variable vdd_track {2.350 2.650}
    variable blb_track {3.600 3.900}

    # met3 on the column axis, left free for the column's D line
    variable d_track   {2.335 2.665}

    # Latch core grid
    variable taps  {0.910 1.440 1.970 2.500 3.030 3.560 4.090}
    variable gates {1.175 1.705 2.235 2.765 3.295 3.825}

    # Inner met2 routes
    variable sae_route  {0.550 0.850}
    variable nbl_route  {1.830 2.110}
    variable nblb_route {2.890 3.170}

    proc rect {layer x1 y1 x2 y2} {
        box [format %.3fum $x1] [format %.3fum $y1] \
            [format %.3fum $x2] [format %.3fum $y2]
        paint $layer
    }

    # Paint a shape and its mirror image about the column centre
    proc twin {layer x1 y1 x2 y2} {
        variable pitch
        rect $layer $x1 $y1 $x2 $y2
        rect $layer [expr {$pitch - $x2}] $y1 [expr {$pitch - $x1}] $y2
    }

    # Contact strip of width 0.17 centred on x
    proc strip {layer x y1 y2} {
        rect $layer [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    }

    # Via1 of 0.26 on its met1 pad, centred on (x, y)
    proc via1 {x y} {
        set x1 [expr {$x - 0.130}]
        set x2 [expr {$x + 0.130}]
        set y1 [expr {$y - 0.130}]
        set y2 [expr {$y + 0.130}]
        rect metal1 [expr {$x1 - 0.030}] $y1 [expr {$x2 + 0.030}] $y2
        rect via1 $x1 $y1 $x2 $y2
    }

    proc port_label {name layer x1 y1 x2 y2 index} {
        box [format %.3fum $x1] [format %.3fum $y1] \
            [format %.3fum $x2] [format %.3fum $y2]
        label $name c $layer
        port make $index
    }
}

#------------------------------------------------------------------------------
# Sense amplifier
#------------------------------------------------------------------------------

proc sense_amp::draw {} {
    variable pitch
    variable center
    variable height
    variable vss_left
    variable vss_right
    variable bl_track
    variable vdd_track
    variable blb_track
    variable taps
    variable gates
    variable sae_route
    variable nbl_route
    variable nblb_route

    # The kit holds an unrelated cell of the same name on Magic's search path,
    # so the cell is created in memory and never loaded from disk.
    if {[cellname list exists sense_amp] eq "0"} {
        cellname create sense_amp
    }
    load sense_amp
    box -1um -1um [expr {$pitch + 1}]um [expr {$height + 1}]um
    select area
    delete

    # Wells
    rect nwell 0 0.700 $pitch 1.550
    rect nwell 0 8.200 $pitch 12.030

    # Output stages, pfet row
    twin pdiff 0.555 0.880 1.705 1.300
    foreach x {0.700 1.130 1.560} {
        twin pdc [expr {$x - 0.085}] 1.005 [expr {$x + 0.085}] 1.175
    }
    twin locali 0.615 0.450 0.785 1.255
    twin locali 1.045 0.925 1.215 1.255
    twin locali 1.475 0.450 1.645 1.255
    rect locali 0.615 0.450 [expr {$pitch - 0.615}] 0.620

    rect nsd 2.200 0.880 2.800 1.250
    rect nsc 2.350 1.005 2.650 1.175
    rect locali 2.270 1.005 2.730 1.175
    rect locali 2.415 0.450 2.585 1.175
    rect mcon 2.415 0.450 2.585 0.620
    via1 $center 0.535

    # Output stages, nfet row
    twin ndiff 0.555 1.900 1.705 2.740
    twin ndc 0.615 1.960 0.785 2.680
    twin ndc 1.475 1.960 1.645 2.680
    twin locali 0.615 1.880 0.785 2.760
    twin locali 1.475 1.880 1.645 2.760

    # Output stage gates
    twin poly 0.840 0.750 0.990 2.870
    twin poly 1.270 0.750 1.420 2.870
    twin poly 0.535 1.485 0.990 1.755
    twin poly 1.270 1.485 1.725 1.755
    twin pc 0.615 1.535 0.785 1.705
    twin pc 1.475 1.535 1.645 1.705
    twin locali 0.535 1.535 0.865 1.705
    twin locali 1.395 1.535 1.725 1.705
    twin mcon 0.615 1.535 0.785 1.705
    twin mcon 1.475 1.535 1.645 1.705
    twin metal1 0.540 1.490 0.860 1.750
    twin metal1 1.415 1.490 2.130 1.750
    twin via1 0.570 1.490 0.830 1.750
    twin via1 1.840 1.490 2.100 1.750

    # Outputs S and SB
    twin mcon 1.045 1.005 1.215 1.175
    twin mcon 0.615 2.235 0.785 2.405
    twin metal1 1.015 0.100 1.245 2.435
    twin metal1 0.555 2.205 1.245 2.435

    # Stack sources to the opposite sense node. The two straps cross at the
    # column axis, each with one half at the upper height beside the ground
    # tap and one half at the lower height, so that both latch nodes see the
    # same VSS and VDD metal. Straps at two fixed heights loaded NBLB with
    # 0.11 fF more to VSS.
    twin mcon 1.475 2.485 1.645 2.655

    # NBL, upper right to lower left on met1
    rect metal1 2.550 2.440 3.585 2.700
    rect metal1 2.550 1.960 2.690 2.700
    rect metal1 1.810 1.960 2.690 2.220
    rect via1 1.840 1.960 2.100 2.220

    # NBLB, upper left to lower right, under NBL on li
    rect metal1 1.415 2.440 2.410 2.700
    rect mcon 2.180 2.485 2.350 2.655
    rect locali 2.180 2.005 2.350 2.655
    rect locali 2.180 2.005 3.080 2.175
    rect mcon 2.910 2.005 3.080 2.175
    rect metal1 2.830 1.960 3.190 2.220
    rect via1 2.900 1.960 3.160 2.220

    # Substrate tap and ground bus. The tap sits at the two ends and above
    # the straps' reach, and the tail's ground strips take their own contacts
    # to the bus.
    twin psd 0.400 3.400 1.300 3.700
    twin psc 0.520 3.465 1.180 3.635
    twin locali 0.440 3.465 1.260 3.635
    twin mcon 0.600 3.465 1.100 3.635
    twin mcon 1.885 3.465 2.055 3.635
    rect metal1 0.070 3.420 4.930 3.680
    twin via1 0.100 3.420 0.360 3.680
    twin metal2 0.000 3.420 0.390 3.680

    # Tail, four fingers of 1 um with end dummies
    rect ndiff 0.765 4.000 4.235 5.000
    foreach x $taps {
        strip ndc $x 4.060 4.940
    }
    foreach x [lmap k {0 1 5 6} {lindex $taps $k}] {
        strip locali $x 3.980 7.820
    }

    # The middle source strips of both latch rows stop short of the
    # cross-coupling met1, because NBL crossed the tail strip and NBLB the
    # VDD strip, and each gained a load that the other lacked.
    strip locali 2.500 3.980 7.160
    foreach x [lmap k {2 4} {lindex $taps $k}] {
        strip locali $x 3.465 5.020
    }
    foreach x [lrange $gates 1 4] {
        rect poly [expr {$x - 0.075}] 3.870 [expr {$x + 0.075}] 5.150
    }
    foreach x [lmap k {0 1 3 5 6} {lindex $taps $k}] {
        strip mcon $x 4.415 4.585
    }
    rect metal1 0.765 4.385 4.235 4.615

    # Tail gate strap
    rect poly 1.630 5.150 3.370 5.420
    foreach x {1.970 3.030} {
        strip pc $x 5.200 5.370
        rect locali [expr {$x - 0.165}] 5.200 [expr {$x + 0.165}] 5.370
        strip mcon $x 5.200 5.370
    }

    # Enable line and its met2 drops
    rect metal1 0 5.155 $pitch 5.415
    twin via1 0.570 5.155 0.830 5.415
    twin metal2 [lindex $sae_route 0] 1.460 [lindex $sae_route 1] 12.330

    # Dummy gates, tied to the tail node
    twin poly 1.100 3.870 1.250 5.670
    twin poly 1.050 5.670 1.300 7.930
    twin poly 1.040 5.120 1.310 5.450
    twin pc 1.090 5.200 1.260 5.370
    twin locali 0.825 5.200 1.525 5.370

    # Cross-coupled nfet pair, two fingers of 2 um each
    rect ndiff 0.765 5.800 4.235 7.800
    foreach x [lmap k {0 1 2 4 5 6} {lindex $taps $k}] {
        strip ndc $x 5.860 7.740
    }
    strip ndc 2.500 5.860 7.080
    foreach x [lmap k {2 4} {lindex $taps $k}] {
        strip locali $x 5.780 7.820
    }
    foreach x [lrange $gates 1 4] {
        rect poly [expr {$x - 0.125}] 5.670 [expr {$x + 0.125}] 7.970
        rect poly [expr {$x - 0.075}] 7.970 [expr {$x + 0.075}] 10.030
    }

    # Cross-coupling between the rows
    rect poly 1.580 7.940 2.360 8.210
    rect poly 2.640 7.940 3.420 8.210
    foreach x {1.970 3.030} {
        strip pc $x 7.990 8.160
        rect locali [expr {$x - 0.165}] 7.990 [expr {$x + 0.165}] 8.160
        strip mcon $x 7.990 8.160
    }
    rect metal1 1.855 7.930 2.085 8.960
    rect metal1 1.855 8.700 3.190 8.960
    rect via1 2.900 8.700 3.160 8.960
    strip mcon 3.030 8.745 8.915
    rect metal1 2.915 7.300 3.145 8.220
    rect metal1 1.810 7.300 3.145 7.560
    rect via1 1.840 7.300 2.100 7.560
    strip mcon 1.970 7.345 7.515
    strip mcon 3.030 6.285 6.455
    via1 3.030 6.370
    strip mcon 1.970 9.445 9.615
    via1 1.970 9.530
    rect metal2 [lindex $nbl_route 0] 1.460 [lindex $nbl_route 1] 11.555
    rect metal2 [lindex $nblb_route 0] 1.460 [lindex $nblb_route 1] 11.555

    # Cross-coupled pfet loads, two fingers of 1.5 um each
    rect pdiff 0.765 8.400 4.235 9.900
    foreach x [lmap k {0 1 2 4 5 6} {lindex $taps $k}] {
        strip pdc $x 8.460 9.840
    }
    strip pdc 2.500 9.160 9.840
    foreach x [lmap k {0 1 5 6} {lindex $taps $k}] {
        strip locali $x 8.380 10.305
    }
    strip locali 2.500 9.080 10.305
    foreach x [lmap k {2 4} {lindex $taps $k}] {
        strip locali $x 8.380 9.920
    }
    twin poly 1.100 8.270 1.250 10.385
    twin poly 1.040 10.055 1.310 10.385
    twin pc 1.090 10.135 1.260 10.305
    rect locali 0.825 10.135 4.175 10.305
    rect mcon 2.415 10.135 2.585 10.305
    via1 $center 10.220

    # Isolation pfets, two fingers of 1 um each
    set base 10.850
    twin pdiff 0.675 $base 1.825 [expr {$base + 1.0}]
    foreach x {0.820 1.250 1.680} {
        twin pdc [expr {$x - 0.085}] [expr {$base + 0.06}] \
            [expr {$x + 0.085}] [expr {$base + 0.94}]
    }
    twin locali 0.735 10.475 0.905 [expr {$base + 1.02}]
    twin locali 1.595 10.475 1.765 [expr {$base + 1.02}]
    twin locali 0.735 10.475 1.765 10.645
    twin locali 1.165 [expr {$base - 0.02}] 1.335 [expr {$base + 1.02}]
    twin poly 0.960 [expr {$base - 0.13}] 1.110 12.035
    twin poly 1.390 [expr {$base - 0.13}] 1.540 12.035
    twin poly 0.960 12.035 1.540 12.305
    twin pc 1.165 12.085 1.335 12.255
    twin locali 1.085 12.085 1.415 12.255
    twin mcon 1.165 12.085 1.335 12.255
    twin metal1 0.540 12.040 1.395 12.300
    twin via1 0.570 12.040 0.830 12.300

    # Bitline and sense node drops
    twin mcon 1.165 11.310 1.335 11.480
    twin metal1 1.120 11.235 1.380 11.555
    twin via1 1.120 11.265 1.380 11.525
    twin mcon 1.595 11.310 1.765 11.480
    twin metal1 1.535 11.265 2.130 11.525
    twin via1 1.840 11.265 2.100 11.525

    # Isolation well tap
    rect nsd 2.200 $base 2.800 [expr {$base + 1.0}]
    rect nsc 2.350 [expr {$base + 0.12}] 2.650 [expr {$base + 0.88}]
    rect locali 2.270 [expr {$base + 0.12}] 2.730 [expr {$base + 0.88}]
    rect mcon 2.415 11.310 2.585 11.480
    via1 $center 11.395

    # Column tracks
    foreach track [list $vss_left $vss_right $bl_track $vdd_track $blb_track] {
        rect metal2 [lindex $track 0] 0 [lindex $track 1] $height
    }

    # Ports
    port_label BL  metal2 [lindex $bl_track 0]  [expr {$height - 0.4}] \
        [lindex $bl_track 1] [expr {$height - 0.1}] 1
    port_label BLB metal2 [lindex $blb_track 0] [expr {$height - 0.4}] \
        [lindex $blb_track 1] [expr {$height - 0.1}] 2
    port_label SAE metal1 0 5.155 $pitch 5.415 3
    port_label S   metal1 1.015 0.100 1.245 0.400 4
    port_label SB  metal1 3.755 0.100 3.985 0.400 5
    port_label VDD metal2 [lindex $vdd_track 0] 0.100 [lindex $vdd_track 1] 0.400 6
    port_label VSS metal2 [lindex $vss_left 0] 0.100 [lindex $vss_left 1] 0.400 7

    box 0 0 ${pitch}um ${height}um
    save sense_amp
}

proc draw_sense_amp {} {
    sense_amp::draw
}
