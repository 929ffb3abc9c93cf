# ----------------------------------------------------------------------------
# write_driver.tcl : bitline write driver layout
# ----------------------------------------------------------------------------

proc write_driver_box {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] \
               [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Paints a rectangle and its mirror image about the column axis.
proc write_driver_pair {layer x1 y1 x2 y2} {
    set axis 2.500
    write_driver_box $layer $x1 $y1 $x2 $y2
    write_driver_box $layer [expr {2 * $axis - $x2}] $y1 [expr {2 * $axis - $x1}] $y2
}

# Drops a met1 pad and via1 from an li strap onto the met2 track that
# starts at left, centred at height middle.
proc write_driver_tap_track {left middle} {
    set centre [expr {$left + 0.150}]
    write_driver_box mcon   [expr {$centre - 0.085}] [expr {$middle - 0.085}] \
                            [expr {$centre + 0.085}] [expr {$middle + 0.085}]
    write_driver_box metal1 $left [expr {$middle - 0.160}] \
                            [expr {$left + 0.300}] [expr {$middle + 0.160}]
    write_driver_box via1   [expr {$left + 0.020}] [expr {$middle - 0.130}] \
                            [expr {$left + 0.280}] [expr {$middle + 0.130}]
}

proc draw_write_driver {} {
    # ------------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------------
    set pitch      5.000
    set height     12.250
    set vss_width  0.170
    set bl_left    1.100
    set bl_right   1.400
    set vdd_left   2.350
    set vdd_right  2.650
    set blb_left   3.600
    set wde_bottom 1.290
    set wde_top    1.580
    set d_left     2.950
    set d_right    3.280
    set d_bottom   7.780
    set d_top      8.530

    # The cell is created in memory before it is loaded, because the kit's
    # search path holds an OpenRAM cell that is also named write_driver.
    cellname create write_driver
    load write_driver
    box values -10um -10um 40um 40um
    erase *
    erase labels

    # ------------------------------------------------------------------------
    # Substrate tap
    # ------------------------------------------------------------------------
    # The tap stays 0.32 um inside each side, so that its implant ends inside
    # the cell and keeps the implant spacing to the next column.
    write_driver_box  psubdiff 0.320 0.700 4.680  1.110
    write_driver_box  psc      0.440 0.820 4.560  0.990
    write_driver_box  li       0.085 0.740 4.915  1.070
    write_driver_pair mcon     0.140 0.820 0.310  0.990
    write_driver_pair metal1   0.070 0.745 0.400  1.065
    write_driver_pair via1     0.100 0.775 0.360  1.035
    write_driver_pair metal2   0.000 0.745 0.405  1.065

    # ------------------------------------------------------------------------
    # Write stacks
    # ------------------------------------------------------------------------
    write_driver_box  ndiff    1.105 1.940 3.895  5.940
    write_driver_pair ndc      1.165 2.000 1.335  5.880
    write_driver_box  ndc      2.415 2.000 2.585  5.880

    # enable gates and strap
    write_driver_pair poly     1.390 1.270 1.540  6.070
    write_driver_box  poly     1.390 1.270 3.610  1.600
    write_driver_pair pc       1.915 1.350 2.085  1.520
    write_driver_pair li       1.915 1.270 2.085  1.600
    write_driver_pair mcon     1.915 1.350 2.085  1.520
    write_driver_box  metal1   0.000 $wde_bottom $pitch $wde_top

    # data gates, DB on the BL side and D on the BLB side
    write_driver_pair poly     1.810 1.810 1.960  6.070
    write_driver_box  poly     1.750 6.050 2.020  6.380
    write_driver_box  pc       1.800 6.130 1.970  6.300
    write_driver_box  li       1.800 6.050 1.970  6.380
    write_driver_box  mcon     1.800 6.130 1.970  6.300
    write_driver_box  poly     3.040 6.070 3.190  8.510

    # bitline and ground straps
    write_driver_pair li       1.165 1.920 1.335  5.960
    write_driver_box  li       2.415 0.740 2.585  6.615
    write_driver_tap_track $bl_left  3.940
    write_driver_tap_track $blb_left 3.940

    # ------------------------------------------------------------------------
    # Data inverter
    # ------------------------------------------------------------------------
    write_driver_box  ndiff    2.755 6.240 3.475  6.660
    write_driver_box  ndc      2.815 6.365 2.985  6.535
    write_driver_box  ndc      3.245 6.365 3.415  6.535
    write_driver_box  li       2.415 6.285 2.985  6.615

    write_driver_box  nwell    0.000 7.000 $pitch 11.550
    write_driver_box  pdiff    2.755 7.180 3.475  8.020
    write_driver_box  pdc      2.815 7.250 2.985  7.950
    write_driver_box  pdc      3.245 7.250 3.415  7.950
    write_driver_box  li       2.415 7.170 2.985  8.030
    write_driver_tap_track $vdd_left 7.600

    # output DB to the BL-side data gate
    write_driver_box  li       3.245 6.050 3.415  8.030
    write_driver_box  mcon     3.245 6.130 3.415  6.300
    write_driver_box  metal1   1.740 6.070 3.475  6.360

    # input D up to the met3 stub
    write_driver_box  poly     2.980 8.180 3.250  8.510
    write_driver_box  pc       3.030 8.260 3.200  8.430
    write_driver_box  li       2.950 8.260 3.280  8.430
    write_driver_box  mcon     3.030 8.260 3.200  8.430
    write_driver_box  metal1   2.955 8.215 3.275  8.475
    write_driver_box  via1     2.985 8.215 3.245  8.475
    write_driver_box  metal2   2.930 8.160 3.300  8.530
    write_driver_box  via2     2.975 8.205 3.255  8.485
    write_driver_box  metal3   $d_left $d_bottom $d_right $d_top

    # ------------------------------------------------------------------------
    # Bitline holders
    # ------------------------------------------------------------------------
    write_driver_box  pdiff    1.105 8.850 3.895  9.850
    write_driver_pair pdc      1.165 8.910 1.335  9.790
    write_driver_box  pdc      2.415 8.910 2.585  9.790
    write_driver_pair li       1.165 8.830 1.335  9.870
    write_driver_box  li       2.415 8.830 2.585  9.870
    foreach left [list $bl_left $vdd_left $blb_left] {
        write_driver_tap_track $left 9.350
    }

    # The gate straps cross, so the BL holder gate is contacted above the
    # BLB one, each with an equal met1 run to the opposite track.
    write_driver_box  poly     1.800 8.720 1.950 10.340
    write_driver_box  poly     1.740 10.010 2.010 10.340
    write_driver_box  pc       1.790 10.090 1.960 10.260
    write_driver_box  li       1.790 10.010 1.960 10.340
    write_driver_box  mcon     1.790 10.090 1.960 10.260
    write_driver_box  metal1   1.730 10.015 3.900 10.335
    write_driver_box  via1     3.620 10.045 3.880 10.305

    write_driver_box  poly     3.050 8.720 3.200 10.800
    write_driver_box  poly     2.990 10.470 3.260 10.800
    write_driver_box  pc       3.040 10.550 3.210 10.720
    write_driver_box  li       3.040 10.470 3.210 10.800
    write_driver_box  mcon     3.040 10.550 3.210 10.720
    write_driver_box  metal1   1.100 10.475 3.270 10.795
    write_driver_box  via1     1.120 10.505 1.380 10.765

    # ------------------------------------------------------------------------
    # Well tap
    # ------------------------------------------------------------------------
    write_driver_box  nsubdiff 2.250 10.950 2.750 11.360
    write_driver_box  nsc      2.415 11.070 2.585 11.240
    write_driver_box  li       2.335 11.070 2.665 11.240
    write_driver_tap_track $vdd_left 11.155

    # ------------------------------------------------------------------------
    # Column tracks
    # ------------------------------------------------------------------------
    write_driver_pair metal2 0.000     0.000 $vss_width $height
    write_driver_pair metal2 $bl_left  0.000 $bl_right  $height
    write_driver_box  metal2 $vdd_left 0.000 $vdd_right $height

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    write_driver_box  metal2 $bl_left 0 $bl_right $height
    label BL center metal2
    write_driver_box  metal2 [expr {$pitch - $bl_right}] 0 [expr {$pitch - $bl_left}] $height
    label BLB center metal2
    write_driver_box  metal2 $vdd_left 0 $vdd_right $height
    label VDD center metal2
    write_driver_box  metal2 0 0 $vss_width $height
    label VSS center metal2
    write_driver_box  metal2 [expr {$pitch - $vss_width}] 0 $pitch $height
    label VSS center metal2
    write_driver_box  metal1 0 $wde_bottom $pitch $wde_top
    label WDE center metal1
    write_driver_box  metal3 $d_left $d_bottom $d_right $d_top
    label D center metal3

    select clear
    box values 0 0 0 0
    save write_driver
}
