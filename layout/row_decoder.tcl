# ------------------------------------------------------------------------------
# row_decoder.tcl : predecoders, wordline drivers and dummy wordline
# ------------------------------------------------------------------------------

# Run from the folder that is to hold the cells:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc row_decoder.tcl
# The block is drawn in the column's frame: its right edge is the column's
# x = 0 and the array rows start at y = 56.0 um, so each wordline strap ends
# on the first bitcell's WL strap.

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------

namespace eval decoder {
    variable height      4.250
    variable array_y    56.000
    variable top_y     124.000
    variable rows       16
    variable wl_line    {2.560 2.790}

    # row cells start here; the bundle of met2 tracks lies to the left
    variable row_x     -11.300

    # Row cells, top to bottom below the array. Odd places are mirrored, as
    # are odd array rows, so that VSS faces VSS across every boundary.
    variable periphery {
        dummy   decoder_driver
        load    decoder_load
        high    decoder_inverters
        PH0     decoder_gate
        PH1     decoder_gate
        PH2     decoder_gate
        PH3     decoder_gate
        low     decoder_inverters
        PL0     decoder_gate
        PL1     decoder_gate
        PL2     decoder_gate
        PL3     decoder_gate
    }

    # met2 tracks, left to right, with WLEN apart beside the rows
    variable track_names {
        A0 A1 A2 A3 A0B A1B A2B A3B PL0 PL1 PL2 PL3 PH0 PH1 PH2 PH3 WLEN
    }
    variable track_width 0.340
    variable track_pitch 0.600
    variable wlen_pitch  1.600
    variable strap_width 1.000

    # in-row heights: rails, devices, gate contacts, lanes and outputs
    variable rail         0.300
    variable ndiff_y      0.300
    variable pdiff_y      2.450
    variable nwell_y      2.150
    variable gate_y       2.100
    variable bar          {1.950 2.250}
    variable wlb_y        2.975
    variable out_y        2.675
    variable lanes        {2.100 1.150 0.650}
    variable returns      {2.675 3.450}

    variable pitch        0.520
}

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

proc decoder::rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] \
               [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc decoder::pin {layer name x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Square contacts and their metal landings, centred on (x, y)
proc decoder::mcon_at {x y} {
    rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc decoder::via1_at {x y} {
    rect metal1 [expr {$x - 0.160}] [expr {$y - 0.130}] [expr {$x + 0.160}] [expr {$y + 0.130}]
    rect via1   [expr {$x - 0.130}] [expr {$y - 0.130}] [expr {$x + 0.130}] [expr {$y + 0.130}]
    rect metal2 [expr {$x - 0.130}] [expr {$y - 0.160}] [expr {$x + 0.130}] [expr {$y + 0.160}]
}

proc decoder::via2_at {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect via2   [expr {$x - 0.140}] [expr {$y - 0.140}] [expr {$x + 0.140}] [expr {$y + 0.140}]
    rect metal3 [expr {$x - 0.200}] [expr {$y - 0.200}] [expr {$x + 0.200}] [expr {$y + 0.200}]
}

proc decoder::via3_at {x y} {
    rect metal3 [expr {$x - 0.260}] [expr {$y - 0.260}] [expr {$x + 0.260}] [expr {$y + 0.260}]
    rect via3   [expr {$x - 0.160}] [expr {$y - 0.160}] [expr {$x + 0.160}] [expr {$y + 0.160}]
    rect metal4 [expr {$x - 0.225}] [expr {$y - 0.225}] [expr {$x + 0.225}] [expr {$y + 0.225}]
}

# Poly contact, on the gate row unless given, with li, mcon and a met1 pad
proc decoder::gate_contact {x {y ""}} {
    variable gate_y
    if {$y eq ""} {
        set y $gate_y
    }
    rect poly   [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect pc     [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li     [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    mcon_at $x $y
    rect metal1 [expr {$x - 0.160}] [expr {$y - 0.145}] [expr {$x + 0.160}] [expr {$y + 0.145}]
}

# Input lane from the cell's left edge: lane 0 runs on the gate row itself,
# the others run under the NMOS and climb to the contact on met2.
proc decoder::lane {index x} {
    variable lanes
    variable gate_y
    set y [lindex $lanes $index]
    rect metal1 0 [expr {$y - 0.120}] [expr {$x + 0.160}] [expr {$y + 0.120}]
    if {$index > 0} {
        via1_at $x $y
        via1_at $x $gate_y
        rect metal2 [expr {$x - 0.160}] $y [expr {$x + 0.160}] $gate_y
    }
}

# Output back to the cell's left edge on met3, from the output strap at x
proc decoder::return_line {x y} {
    variable out_y
    via1_at $x $out_y
    rect metal2 [expr {$x - 0.130}] [expr {min($y, $out_y)}] [expr {$x + 0.130}] [expr {max($y, $out_y)}]
    via2_at $x $y
    rect metal3 0 [expr {$y - 0.165}] $x [expr {$y + 0.165}]
}

# ------------------------------------------------------------------------------
# Row pieces
# ------------------------------------------------------------------------------

proc decoder::rails {width} {
    variable height
    variable rail
    rect metal1 0 0 $width $rail
    rect metal1 0 [expr {$height - $rail}] $width $height
}

# The N-tap stays 0.18 um inside the row, so that the well encloses it in
# the cell alone.
proc decoder::taps {} {
    variable height
    rect psd    0.250 0.000 0.750 0.400
    rect psc    0.415 0.100 0.585 0.270
    rect li     0.335 0.100 0.665 0.270
    mcon_at     0.500 0.185
    set y [expr {$height - 0.315}]
    rect nsd    0.250 [expr {$y - 0.135}] 0.750 [expr {$y + 0.135}]
    rect nsc    0.415 [expr {$y - 0.085}] 0.585 [expr {$y + 0.085}]
    rect li     0.335 [expr {$y - 0.085}] 0.665 [expr {$y + 0.085}]
    mcon_at     0.500 $y
    rect metal1 0.355 [expr {$y - 0.145}] 0.645 $height
}

# Source and drain strips. Each is a contact column of li, carried to the
# rail or across the gate row as its net needs.
proc decoder::nstrip {x wn kind} {
    variable ndiff_y
    variable pdiff_y
    set top [expr {$ndiff_y + $wn}]
    rect ndc $x [expr {$ndiff_y + 0.060}] [expr {$x + 0.170}] [expr {$top - 0.060}]
    rect li  $x [expr {$ndiff_y - 0.020}] [expr {$x + 0.170}] [expr {$top + 0.020}]
    if {$kind eq "rail"} {
        rect li $x 0.100 [expr {$x + 0.170}] $ndiff_y
        mcon_at [expr {$x + 0.085}] 0.185
    }
}

proc decoder::pstrip {x wp kind} {
    variable pdiff_y
    variable height
    variable ndiff_y
    set top [expr {$pdiff_y + $wp}]
    rect pdc $x [expr {$pdiff_y + 0.060}] [expr {$x + 0.170}] [expr {$top - 0.060}]
    rect li  $x [expr {$pdiff_y - 0.020}] [expr {$x + 0.170}] [expr {$top + 0.020}]
    switch $kind {
        rail {
            rect li $x $top [expr {$x + 0.170}] [expr {$height - 0.100}]
            mcon_at [expr {$x + 0.085}] [expr {$height - 0.185}]
        }
        cross {
            rect li $x [expr {$ndiff_y - 0.020}] [expr {$x + 0.170}] $pdiff_y
        }
    }
}

# Vertical gate finger at contact column k, from y1 to y2
proc decoder::finger {x0 k y1 y2 {length 0.150}} {
    variable pitch
    set x [expr {$x0 + $k * $pitch + 0.270}]
    rect poly $x $y1 [expr {$x + $length}] $y2
    return [expr {$x + 0.075}]
}

# NAND gate. The first input sits at the output end of the NMOS stack and
# may have two PMOS fingers; the last input sits at VSS. Contacts start at
# x0; the first input's contact is left of the diffusion. Returns the input
# contact positions, the output strip positions and the right edge.
proc decoder::nand_stage {x0 count folded wn wp} {
    variable pitch
    variable ndiff_y
    variable pdiff_y
    variable bar
    variable gate_y
    set offset [expr {$folded ? 1 : 0}]
    set last [expr {$count + $offset}]
    set ntop [expr {$ndiff_y + $wn + 0.130}]
    set ptop [expr {$pdiff_y + $wp + 0.130}]

    # diffusion
    set right [expr {$x0 + $last * $pitch + 0.170}]
    rect pdiff [expr {$x0 - 0.060}] $pdiff_y [expr {$right + 0.060}] [expr {$pdiff_y + $wp}]
    rect ndiff [expr {$x0 + $offset * $pitch - 0.060}] $ndiff_y \
               [expr {$right + 0.060}] [expr {$ndiff_y + $wn}]

    # PMOS strips alternate output and VDD; NMOS has its ends only
    set outputs {}
    for {set k 0} {$k <= $last} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        set drain [expr {($k + $offset) % 2 == 0}]
        if {$k == $offset} {
            pstrip $x $wp cross
            nstrip $x $wn none
            lappend outputs $x
        } elseif {$drain} {
            pstrip $x $wp none
            lappend outputs $x
        } else {
            pstrip $x $wp rail
        }
    }
    nstrip [expr {$x0 + $last * $pitch}] $wn rail

    # gates: the folded finger joins the first input on the gate row
    set inputs {}
    set first [expr {$x0 - 0.400}]
    gate_contact $first
    lappend inputs $first
    if {$folded} {
        finger $x0 0 [lindex $bar 0] $ptop
    }
    set x [finger $x0 $offset [expr {$ndiff_y - 0.130}] $ptop]
    rect poly $first [lindex $bar 0] [expr {$x + 0.075}] [lindex $bar 1]
    for {set k [expr {$offset + 1}]} {$k < $last} {incr k} {
        set x [finger $x0 $k [expr {$ndiff_y - 0.130}] $ptop]
        gate_contact $x
        lappend inputs $x
    }
    return [list $inputs $outputs $right]
}

# Inverter with kp PMOS and kn NMOS fingers, kn <= kp, sources outermost.
# Its gate contact is at x_gate, left of the diffusion. Returns the drain
# strip positions and the right edge.
proc decoder::inverter_stage {x_gate kp wp kn wn} {
    variable pitch
    variable ndiff_y
    variable pdiff_y
    variable bar
    set x0 [expr {$x_gate + 0.400}]
    set ptop [expr {$pdiff_y + $wp + 0.130}]

    set right [expr {$x0 + $kp * $pitch + 0.170}]
    rect pdiff [expr {$x0 - 0.060}] $pdiff_y [expr {$right + 0.060}] [expr {$pdiff_y + $wp}]
    rect ndiff [expr {$x0 - 0.060}] $ndiff_y \
               [expr {$x0 + $kn * $pitch + 0.230}] [expr {$ndiff_y + $wn}]

    set drains {}
    for {set k 0} {$k <= $kp} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        if {$k % 2} {
            pstrip $x $wp [expr {$k <= $kn ? "cross" : "none"}]
            if {$k <= $kn} {
                nstrip $x $wn none
            }
            lappend drains $x
        } else {
            pstrip $x $wp rail
            if {$k <= $kn} {
                nstrip $x $wn rail
            }
        }
    }

    gate_contact $x_gate
    for {set k 0} {$k < $kp} {incr k} {
        set bottom [expr {$k < $kn ? $ndiff_y - 0.130 : [lindex $bar 0]}]
        set x [finger $x0 $k $bottom $ptop]
    }
    rect poly $x_gate [lindex $bar 0] [expr {$x + 0.075}] [lindex $bar 1]
    return [list $drains $right]
}

# NAND output onto the next stage's gate contact, over the PMOS on met1
proc decoder::join_output {strips x_gate} {
    variable wlb_y
    variable gate_y
    foreach x $strips {
        mcon_at [expr {$x + 0.085}] $wlb_y
    }
    set left [expr {[lindex $strips 0] - 0.060}]
    rect metal1 $left [expr {$wlb_y - 0.115}] [expr {$x_gate + 0.160}] [expr {$wlb_y + 0.115}]
    rect metal1 [expr {$x_gate - 0.160}] [expr {$gate_y - 0.145}] [expr {$x_gate + 0.160}] [expr {$wlb_y + 0.115}]
}

# Inverter output strap over the PMOS, from the first drain to x_end
proc decoder::output_strap {drains x_end} {
    variable wl_line
    lassign $wl_line y1 y2
    foreach x $drains {
        mcon_at [expr {$x + 0.085}] [expr {($y1 + $y2) / 2}]
    }
    rect metal1 [expr {[lindex $drains 0] - 0.060}] $y1 $x_end $y2
}

proc decoder::nwell {x2} {
    variable nwell_y
    variable height
    rect nwell 0.070 $nwell_y $x2 $height
}

proc decoder::new_cell {name} {
    # The cell is created in memory before it is loaded, so that a kit cell
    # of the same name on the search path is never picked up.
    cellname create $name
    load $name -silent
    box values -20um -20um 40um 40um
    erase *
    erase labels
}

# ------------------------------------------------------------------------------
# Wordline driver: NAND3 of PA, PB and WLEN into a 6 um / 3 um inverter
# ------------------------------------------------------------------------------

# WLEN's 2 um PMOS is folded into two 1 um fingers, so that the NAND's PMOS
# and NMOS fit one 4.25 um row with the gate contacts between them.
proc draw_decoder_driver {} {
    namespace eval decoder {
        new_cell decoder_driver
        taps
        lassign [nand_stage 1.600 3 1 1.260 1.000] inputs strips right
        set x_gate [expr {$right + 0.400}]
        lassign [inverter_stage $x_gate 4 1.500 2 1.500] drains end
        join_output $strips $x_gate
        set width [expr {$end + 0.360}]
        output_strap $drains $width
        foreach index {0 1 2} x $inputs {
            lane $index $x
        }
        nwell [expr {$end + 0.240}]
        rails $width
        select clear
        save decoder_driver
    }
}

# ------------------------------------------------------------------------------
# Predecoder output: NAND2 into a 2 um / 1 um inverter
# ------------------------------------------------------------------------------

# The inverter's 2 um PMOS is folded into two 1 um fingers.
proc draw_decoder_gate {} {
    namespace eval decoder {
        new_cell decoder_gate
        taps
        lassign [nand_stage 1.600 2 0 0.840 0.840] inputs strips right
        set x_gate [expr {$right + 0.400}]
        lassign [inverter_stage $x_gate 2 1.000 1 1.000] drains end
        join_output $strips $x_gate
        set x_out [expr {$end + 0.250}]
        output_strap $drains [expr {$x_out + 0.160}]
        return_line $x_out [lindex $returns 0]
        foreach index {0 1} x $inputs {
            lane $index $x
        }
        nwell [expr {$x_out + 0.400}]
        rails [expr {$x_out + 0.400}]
        select clear
        save decoder_gate
    }
}

# ------------------------------------------------------------------------------
# Predecoder inputs: two inverters, 1.26 um / 0.84 um
# ------------------------------------------------------------------------------

proc draw_decoder_inverters {} {
    namespace eval decoder {
        new_cell decoder_inverters
        taps
        set x_gate 1.200
        set inputs {}
        foreach index {0 1} {
            lappend inputs $x_gate
            lassign [inverter_stage $x_gate 1 1.260 1 0.840] drains end
            set x_out [expr {$end + 0.250}]
            output_strap $drains [expr {$x_out + 0.160}]
            return_line $x_out [lindex $returns $index]
            set x_gate [expr {$x_out + 0.700}]
        }
        foreach index {0 1} x $inputs {
            lane $index $x
        }
        nwell [expr {$x_out + 0.400}]
        rails [expr {$x_out + 0.400}]
        select clear
        save decoder_inverters
    }
}

# ------------------------------------------------------------------------------
# Dummy wordline load: one gate of the access length and a MIM
# ------------------------------------------------------------------------------

# The 13.44 um gate is eight 1.68 um fingers with every diffusion at VSS.
# Its gate contact at x = 10.0 um takes WLDUM from the dummy driver above on
# met2, and the MIM's met4 plate reaches that line beside it.
namespace eval decoder {
    variable load_x      1.600
    variable load_pitch  0.920
    variable load_gate   10.000
    variable load_width  1.680
    variable mim         {2.200 0.450 5.400 3.650}
}

proc draw_decoder_load {} {
    namespace eval decoder {
        new_cell decoder_load
        taps
        set x0 $load_x
        set top [expr {$ndiff_y + $load_width}]
        set last [expr {$x0 + 8 * $load_pitch}]
        rect ndiff [expr {$x0 - 0.060}] $ndiff_y [expr {$last + 0.230}] $top
        for {set k 0} {$k <= 8} {incr k} {
            nstrip [expr {$x0 + $k * $load_pitch}] $load_width rail
        }

        # fingers joined above the diffusion, contact at the right
        set bar_y [expr {$top + 0.100}]
        for {set k 0} {$k < 8} {incr k} {
            set x [expr {$x0 + $k * $load_pitch + 0.245}]
            rect poly $x [expr {$ndiff_y - 0.130}] [expr {$x + 0.600}] [expr {$bar_y + 0.300}]
        }
        rect poly [expr {$x0 + 0.245}] $bar_y $load_gate [expr {$bar_y + 0.300}]
        gate_contact $load_gate [expr {$bar_y + 0.150}]
        via1_at $load_gate [expr {$bar_y + 0.150}]
        rect metal2 [expr {$load_gate - 0.160}] [expr {$bar_y + 0.150}] \
                    [expr {$load_gate + 0.160}] $height

        # MIM: capm on WLDUM through met4, met3 plate on VSS
        lassign $mim mx1 my1 mx2 my2
        rect metal3 [expr {$mx1 - 0.140}] [expr {$my1 - 0.140}] [expr {$mx2 + 0.140}] [expr {$my2 + 0.140}]
        rect mimcap $mx1 $my1 $mx2 $my2
        rect mimcc  [expr {$mx1 + 0.180}] [expr {$my1 + 0.180}] [expr {$mx2 - 0.180}] [expr {$my2 - 0.180}]
        rect metal4 [expr {$mx1 + 0.155}] [expr {$my1 + 0.155}] [expr {$mx2 - 0.155}] [expr {$my2 - 0.155}]
        set plate_y [expr {($my1 + $my2) / 2}]
        via2_at $load_gate $plate_y
        via3_at $load_gate $plate_y
        rect metal4 [expr {$mx2 - 0.300}] [expr {$plate_y - 0.300}] $load_gate [expr {$plate_y + 0.300}]
        rect metal3 0 [expr {$plate_y - 0.400}] $mx1 [expr {$plate_y + 0.400}]

        rect nwell 0.070 2.330 0.930 $height
        rails [expr {$load_gate + 0.400}]
        select clear
        save decoder_load
    }
}

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

draw_decoder_driver
draw_decoder_gate
draw_decoder_inverters
draw_decoder_load

# ------------------------------------------------------------------------------
# Row decoder
# ------------------------------------------------------------------------------

decoder::new_cell row_decoder

namespace eval decoder {
    # Track centres. WLEN is timed against the replica wordline, so it takes
    # the track next to the rows, for the shortest taps, and keeps clear of
    # the other tracks.
    set x [expr {$row_x - 0.500 - $track_width / 2}]
    foreach name [lreverse $track_names] {
        set track($name) $x
        set x [expr {$x - ($name eq "WLEN" ? $wlen_pitch : $track_pitch)}]
    }
    set track(VDD) [expr {$x - $strap_width / 2 + $track_width / 2}]
    set track(VSS) [expr {$track(VDD) - $strap_width - 0.400}]
    set left [expr {$track(VSS) - $strap_width / 2}]

    # y of a row cell's local height, for array row or periphery place
    proc base {place} {
        variable array_y
        variable height
        return [expr {$array_y + $place * $height}]
    }
    proc at {place local} {
        variable height
        if {$place % 2} {
            return [expr {[base $place] + $height - $local}]
        }
        return [expr {[base $place] + $local}]
    }
    proc place {cell place} {
        variable row_x
        box values ${row_x}um [base $place]um ${row_x}um [base $place]um
        getcell $cell
        if {$place % 2} {
            upsidedown
            move to ${row_x}um [base $place]um
        }
    }

    # extents of each track, widened as rows reach it
    foreach name $track_names {
        set low($name) 1e9
        set high($name) -1e9
    }
    proc reach {name y} {
        variable low
        variable high
        set low($name) [expr {min($low($name), $y)}]
        set high($name) [expr {max($high($name), $y)}]
    }

    # lane k of a row from a track (or a strap), at the row's own height
    proc tap_lane {place index name} {
        variable lanes
        variable track
        variable row_x
        set y [at $place [lindex $lanes $index]]
        via1_at $track($name) $y
        rect metal1 $track($name) [expr {$y - 0.120}] $row_x [expr {$y + 0.120}]
        if {$name ne "VDD"} {
            reach $name $y
        }
    }
    proc tap_return {place index name} {
        variable returns
        variable track
        variable row_x
        set y [at $place [lindex $returns $index]]
        via2_at $track($name) $y
        rect metal3 $track($name) [expr {$y - 0.165}] $row_x [expr {$y + 0.165}]
        reach $name $y
    }
}

# ------------------------------------------------------------------------------
# Array rows
# ------------------------------------------------------------------------------

namespace eval decoder {
    lassign $wl_line w1 w2
    for {set row 0} {$row < $rows} {incr row} {
        place decoder_driver $row
        tap_lane $row 0 WLEN
        tap_lane $row 1 PH[expr {$row / 4}]
        tap_lane $row 2 PL[expr {$row % 4}]

        # strap out to the column edge
        set y1 [at $row $w1]
        set y2 [at $row $w2]
        if {$y1 > $y2} {
            lassign [list $y2 $y1] y1 y2
        }
        rect metal1 [expr {$row_x + 7.000}] $y1 0 $y2
    }
}

# ------------------------------------------------------------------------------
# Periphery rows
# ------------------------------------------------------------------------------

namespace eval decoder {
    set place -1
    foreach {role cell} $periphery {
        place $cell $place
        switch -glob $role {
            dummy {
                tap_lane $place 0 WLEN
                tap_lane $place 1 VDD
                tap_lane $place 2 VDD
                set dummy $place
            }
            load {
                set load $place
            }
            high - low {
                set pair [expr {$role eq "high" ? {A2 A3} : {A0 A1}}]
                lassign $pair first second
                tap_lane $place 0 $first
                tap_lane $place 1 $second
                tap_return $place 0 ${first}B
                tap_return $place 1 ${second}B
            }
            P* {
                set code [string index $role 2]
                set pair [expr {[string index $role 1] eq "H" ? {A2 A3} : {A0 A1}}]
                lassign $pair first second
                tap_lane $place 0 [expr {$code & 1 ? $first : "${first}B"}]
                tap_lane $place 1 [expr {$code & 2 ? $second : "${second}B"}]
                tap_return $place 0 $role
            }
        }
        incr place -1
    }
    set bottom [base [expr {$place + 1}]]

    # WLDUM: dummy strap across to the load's gate line
    lassign $wl_line w1 w2
    set y1 [at $dummy $w2]
    set y2 [at $dummy $w1]
    set x_gate [expr {$row_x + $load_gate}]
    rect metal1 [expr {$row_x + 7.000}] $y1 [expr {$x_gate + 0.160}] $y2
    via1_at $x_gate [expr {($y1 + $y2) / 2}]
    rect metal2 [expr {$x_gate - 0.160}] [base $dummy] [expr {$x_gate + 0.160}] [expr {($y1 + $y2) / 2}]
    set wldum_y [expr {($y1 + $y2) / 2}]

    # MIM plate to VSS on met3
    set plate_y [at $load [expr {([lindex $mim 1] + [lindex $mim 3]) / 2}]]
    rect metal3 $left [expr {$plate_y - 0.400}] $row_x [expr {$plate_y + 0.400}]
    rect via2 [expr {$track(VSS) - 0.350}] [expr {$plate_y - 0.300}] \
              [expr {$track(VSS) + 0.350}] [expr {$plate_y + 0.300}]
}

# ------------------------------------------------------------------------------
# Tracks, straps and rails
# ------------------------------------------------------------------------------

namespace eval decoder {
    # The address enters at the bottom edge, by the predecoders, and WLEN at
    # the top edge, so that its track spans only the drivers.
    foreach name {A0 A1 A2 A3} {
        set low($name) 0
    }
    set high(WLEN) $top_y
    foreach name $track_names {
        set x $track($name)
        rect metal2 [expr {$x - $track_width / 2}] [expr {max(0, $low($name) - 0.200)}] \
                    [expr {$x + $track_width / 2}] [expr {min($top_y, $high($name) + 0.200)}]
    }
    foreach name {VDD VSS} {
        set x $track($name)
        rect metal2 [expr {$x - $strap_width / 2}] 0 [expr {$x + $strap_width / 2}] $top_y
    }

    # Row boundaries alternate VSS and VDD, VSS at the array's lower edge.
    for {set y $bottom; set index 0} {$y <= $top_y + 0.001} {set y [expr {$y + $height}]; incr index} {
        set name [expr {(round(($y - $array_y) / $height) % 2) == 0 ? "VSS" : "VDD"}]
        set y1 [expr {max($y - $rail, $bottom)}]
        set y2 [expr {min($y + $rail, $top_y)}]
        rect metal1 [expr {$track($name) - $strap_width / 2}] $y1 $row_x $y2
        rect via1 [expr {$track($name) - $strap_width / 2 + 0.080}] [expr {$y1 + 0.020}] \
                  [expr {$track($name) + $strap_width / 2 - 0.080}] [expr {$y2 - 0.020}]
    }
}

# ------------------------------------------------------------------------------
# Ports, in the schematic's order
# ------------------------------------------------------------------------------

namespace eval decoder {
    foreach name {A0 A1 A2 A3} {
        set x $track($name)
        pin metal2 $name [expr {$x - $track_width / 2}] 0 [expr {$x + $track_width / 2}] 0.400
    }
    set x $track(WLEN)
    pin metal2 WLEN [expr {$x - $track_width / 2}] [expr {$top_y - 0.400}] \
                    [expr {$x + $track_width / 2}] $top_y
    for {set row 0} {$row < $rows} {incr row} {
        set y1 [at $row $w1]
        set y2 [at $row $w2]
        if {$y1 > $y2} {
            lassign [list $y2 $y1] y1 y2
        }
        pin metal1 WL$row -0.200 $y1 0 $y2
    }
    pin metal2 WLDUM [expr {$x_gate - 0.160}] [expr {$wldum_y - 0.400}] \
                     [expr {$x_gate + 0.160}] $wldum_y
    foreach name {VDD VSS} {
        set x $track($name)
        pin metal2 $name [expr {$x - $strap_width / 2}] 0 [expr {$x + $strap_width / 2}] 0.400
    }
}

select clear
save row_decoder
