# ----------------------------------------------------------------------------
# precharge.tcl : bitline precharge and equaliser layout
# ----------------------------------------------------------------------------

proc precharge_box {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] \
               [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Paints a rectangle and its mirror image about the column axis.
proc precharge_pair {layer x1 y1 x2 y2} {
    set axis 2.500
    precharge_box $layer $x1 $y1 $x2 $y2
    precharge_box $layer [expr {2 * $axis - $x2}] $y1 [expr {2 * $axis - $x1}] $y2
}

proc draw_precharge {} {
    # ------------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------------
    set pitch      5.000
    set height     6.000
    set vss_width  0.170
    set bl_left    1.100
    set bl_right   1.400
    set vdd_left   2.350
    set vdd_right  2.650
    set pcb_bottom 1.905
    set pcb_top    2.195

    # The cell is created in memory before it is loaded, so that a kit cell
    # of the same name on the search path is never picked up.
    cellname create precharge
    load precharge
    box values -10um -10um 40um 40um
    erase *
    erase labels

    # ------------------------------------------------------------------------
    # Well and tap
    # ------------------------------------------------------------------------
    precharge_box  nwell    0.000 0.700 $pitch 5.300
    precharge_box  nsubdiff 2.250 4.700 2.750  5.110
    precharge_box  nsc      2.415 4.820 2.585  4.990

    # ------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------
    # equaliser
    precharge_box  pdiff    1.105 0.880 3.895 1.720
    precharge_pair pdc      1.165 0.940 1.335 1.660
    precharge_box  poly     2.425 0.750 2.575 1.885

    # pull-ups
    precharge_box  pdiff    1.105 2.400 3.895 4.400
    precharge_pair pdc      1.165 2.460 1.335 4.340
    precharge_box  pdc      2.415 2.460 2.585 4.340
    precharge_pair poly     1.800 1.885 1.950 4.530

    # gate strap
    precharge_box  poly     1.800 1.885 3.200 2.215
    precharge_box  pc       2.415 1.965 2.585 2.135
    precharge_box  li       2.335 1.965 2.665 2.135
    precharge_box  mcon     2.415 1.965 2.585 2.135
    precharge_box  metal1   0.000 $pcb_bottom $pitch $pcb_top

    # ------------------------------------------------------------------------
    # Bitline and supply straps
    # ------------------------------------------------------------------------
    precharge_pair li       1.165 0.860 1.335 4.420
    precharge_box  li       2.415 2.380 2.585 5.070
    foreach {left right} [list $bl_left $bl_right $vdd_left $vdd_right] {
        set middle [expr {($left + $right) / 2}]
        precharge_pair mcon   [expr {$middle - 0.085}] 3.315 [expr {$middle + 0.085}] 3.485
        precharge_pair metal1 $left 3.240 $right 3.560
        precharge_pair via1   [expr {$left + 0.020}] 3.270 [expr {$right - 0.020}] 3.530
    }

    # ------------------------------------------------------------------------
    # Column tracks
    # ------------------------------------------------------------------------
    precharge_pair metal2 0.000     0.000 $vss_width $height
    precharge_pair metal2 $bl_left  0.000 $bl_right  $height
    precharge_box  metal2 $vdd_left 0.000 $vdd_right $height

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    set middle [expr {$height / 2}]
    precharge_box  metal2 $bl_left 0 $bl_right $height
    label BL center metal2
    precharge_box  metal2 [expr {$pitch - $bl_right}] 0 [expr {$pitch - $bl_left}] $height
    label BLB center metal2
    precharge_box  metal2 $vdd_left 0 $vdd_right $height
    label VDD center metal2
    precharge_box  metal1 0 $pcb_bottom $pitch $pcb_top
    label PCB center metal1

    select clear
    box values 0 0 0 0
    save precharge
}
