# ------------------------------------------------------------------------------
# floorplan.tcl : slice floorplan shared by the drawn blocks
# ------------------------------------------------------------------------------

# Declares the floorplan (um) in the namespace that calls it: heights bottom
# to top, and the met2 tracks as x ranges.
proc slice_floorplan {} {
    uplevel 1 {
        variable pitch        5.000
        variable sense_y      0.000
        variable write_y     12.750
        variable load_y      25.000
        variable precharge_y 49.300
        variable spacer_y    55.300
        variable array_y     56.000
        variable top_y      124.000
        variable tracks {VSS 0.000 0.170 BL 1.100 1.400 VDD 2.350 2.650 BLB 3.600 3.900}
    }
}
