# ----------------------------------------------------------------------------
# tuning.tcl    drawn tuning block, ports on the bottom edge
# ----------------------------------------------------------------------------

namespace eval tuning_layout {

    # ------------------------------------------------------------------------
    # Floorplan, microns
    # ------------------------------------------------------------------------

    # channel of metal3 tracks above the metal2 pins
    variable pin_height   0.8
    variable pin_width    0.4
    variable track_width  0.4
    variable track_y
    array set track_y {
        va     1.8
        ref    2.8
        tr     3.8
        vg     4.8
        xa     5.8
        vss    6.8
    }

    # NMOS and resistor row over its tap rail, the PMOS row above it, and
    # the capacitor beside both and the channel
    variable row_y        13.3
    variable ptap_y       7.1
    variable pmos_y       20.15
    variable cap_y        11.4

    # vertical metal2 in use, {x bottom top net}, for the spacing check
    variable columns      {}
    variable column_pitch 0.6
}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc tuning_layout::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc tuning_layout::rect {layer x1 y1 x2 y2} {
    set x1 [snap $x1]
    set y1 [snap $y1]
    set x2 [snap $x2]
    set y2 [snap $y2]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc tuning_layout::square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 with 0.105 um of metal1 and metal2 all round the cut
proc tuning_layout::via1 {x y} {
    square metal1 $x $y 0.36
    square metal2 $x $y 0.36
    square via1 $x $y 0.26
}

proc tuning_layout::via2 {x y} {
    square metal2 $x $y 0.38
    square metal3 $x $y 0.40
    square via2 $x $y 0.28
}

proc tuning_layout::via3 {x y} {
    square metal3 $x $y 0.50
    square metal4 $x $y 0.50
    square via3 $x $y 0.32
}

# vertical metal2, recorded for the spacing check
proc tuning_layout::column {net x y1 y2} {
    variable columns
    if {$y1 > $y2} {
        set swap $y1
        set y1 $y2
        set y2 $swap
    }
    rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    lappend columns [list $x $y1 $y2 $net]
}

# terminal on metal1 taken down to its channel track
proc tuning_layout::drop {net x y} {
    variable track_y
    via1 $x $y
    column $net $x $y $track_y($net)
    via2 $x $track_y($net)
    track_extent $net $x
}

# horizontal extent of each track, drawn at the end
proc tuning_layout::track_extent {net x} {
    variable track_span
    if {![info exists track_span($net)]} {
        set track_span($net) [list $x $x]
    } else {
        lassign $track_span($net) low high
        set track_span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
}

# Each kit generator draws at the origin of the edit cell in this version
# of Magic, whatever the box. The device is therefore drawn into a scratch
# cell, placed as an instance with its origin at (x, y), and flattened.
proc tuning_layout::device {generator parameters x y} {
    cellname create tuning_scratch_device
    load tuning_scratch_device
    set merged [dict merge [sky130::${generator}_defaults] $parameters]
    sky130::${generator}_draw $merged

    load tuning
    box values 0 0 0 0
    getcell tuning_scratch_device child 0 0 parent [snap $x]um [snap $y]um
    set instance [lindex [cellname list childinst tuning] 0]
    flatten -doinplace $instance
    cellname delete tuning_scratch_device
}

proc tuning_layout::pin {net index x} {
    variable pin_height
    variable pin_width
    global pins
    set half [expr {$pin_width / 2.0}]
    rect metal2 [expr {$x - $half}] 0 [expr {$x + $half}] $pin_height
    label $net c metal2
    port make $index
    set pins(tuning,$net) [list [snap $x] [snap [expr {$pin_height / 2.0}]] metal2]
}

# ----------------------------------------------------------------------------
# Device geometry, offsets from the generator origin
# ----------------------------------------------------------------------------

# pfet w=1 l=20, gate contact on top: strips at x -+10.145, y -0.68 to 0.32,
# gate strip y 0.525 to 0.755
# pfet w=1 l=2, gate contact below: strips at x -+1.145, y -0.32 to 0.68,
# gate strip y -0.755 to -0.525
# pfet w=0.42 l=1, gate contact on top: strips at x -+0.645, y -0.39 to 0.03,
# gate strip y 0.235 to 0.465
# nfet w=10 l=4: strips at x -+2.145, y -5.155 to 4.845, gate strip
# y 5.005 to 5.235, x -+1.98
# nfet w=4 l=2: strips at x -+1.145, y -2.155 to 1.845, gate strip
# y 2.005 to 2.235, x -+0.98
# nfet w=0.5 l=20: strips at x -+10.145, y -0.405 to 0.095, gate strip
# y 0.255 to 0.485, x -+9.98
# res_xhigh_po_0p35 snake, even count: end contacts 0.35 wide at the first
# and last segment, y -(l/2 + 1.34) to -(l/2 - 0.82), segment pitch 0.83

proc tuning_layout::pfet_unit {x y} {
    device sky130_fd_pr__pfet_01v8 {w 1 l 20 guard 0 topc 1 botc 0} $x $y
}

proc tuning_layout::pfet_cascode {x y} {
    device sky130_fd_pr__pfet_01v8 {w 1 l 2 guard 0 topc 0 botc 1} $x $y
}

proc tuning_layout::nfet_wide {x y} {
    device sky130_fd_pr__nfet_01v8 {w 10 l 4 guard 0 topc 1 botc 0} $x $y
}

# ties the gate strip of a w=10 nfet to its left strip (diode)
proc tuning_layout::nfet_wide_diode {x y} {
    rect metal1 [expr {$x - 2.26}] [expr {$y + 4.7}] [expr {$x - 1.5}] [expr {$y + 5.235}]
}

proc tuning_layout::snake {length segments x y} {
    device sky130_fd_pr__res_xhigh_po_0p35 \
        [list w 0.35 l $length nx $segments snake 1 guard 0] $x $y
}

# metal1 and mcon on one end contact of a snake, centre returned
proc tuning_layout::snake_end {length x y} {
    set centre [expr {$y - $length / 2.0 - 0.26}]
    rect mcon [expr {$x - 0.085}] [expr {$centre - 0.5}] [expr {$x + 0.085}] [expr {$centre + 0.5}]
    rect metal1 [expr {$x - 0.175}] [expr {$centre - 0.56}] [expr {$x + 0.175}] [expr {$centre + 0.56}]
    return $centre
}

# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

proc tuning_layout::draw {} {
    variable track_y
    variable track_width
    variable track_span
    variable row_y
    variable ptap_y
    variable pmos_y
    variable cap_y
    variable columns
    variable column_pitch
    global size

    set columns {}
    array unset track_span

    if {[lsearch [cellname list allcells] tuning] < 0} {
        cellname create tuning
    }
    load tuning
    box values -1000um -1000um 1000um 1000um
    erase *
    erase labels

    # ------------------------------------------------------------------------
    # PMOS row, eight bias units with their cascodes, then the T clamp
    # ------------------------------------------------------------------------

    set y $pmos_y
    set pair_pitch 24.16
    set first_unit 13.29
    set drains {ref ref vg vg xa xa va va}

    for {set k 0} {$k < 8} {incr k} {
        set unit    [expr {$first_unit + $k * $pair_pitch}]
        set cascode [expr {$unit + 12.08}]
        pfet_unit $unit $y
        pfet_cascode $cascode [expr {$y - 0.36}]

        # unit drain to cascode source
        rect metal1 [expr {$unit + 10.03}] [expr {$y - 0.43}] [expr {$cascode - 1.03}] [expr {$y + 0.07}]

        # unit source up to the vdd rail
        via1 [expr {$unit - 10.145}] [expr {$y - 0.18}]
        column vdd [expr {$unit - 10.145}] [expr {$y - 0.18}] [expr {$y + 1.605}]
        via1 [expr {$unit - 10.145}] [expr {$y + 1.605}]

        # cascode drain down to its line
        drop [lindex $drains $k] [expr {$cascode + 1.145}] [expr {$y - 0.18}]
    }
    set last_unit    [expr {$first_unit + 7 * $pair_pitch}]
    set last_cascode [expr {$last_unit + 12.08}]

    # pb along the unit gates, pc along the cascode gates
    rect metal1 [expr {$first_unit - 9.98}] [expr {$y + 0.525}] [expr {$last_unit + 9.98}] [expr {$y + 0.755}]
    rect metal1 [expr {$first_unit + 12.08 - 0.98}] [expr {$y - 1.115}] [expr {$last_cascode + 0.98}] [expr {$y - 0.885}]

    # T clamp, drain and gate on vdd
    set clamp [expr {$last_cascode + 1.29 + 1.0 + 0.79}]
    device sky130_fd_pr__pfet_01v8 {w 0.42 l 1 guard 0 topc 1 botc 0} $clamp $y
    rect metal1 [expr {$clamp - 0.76}] [expr {$y - 0.1}] [expr {$clamp + 0.2}] [expr {$y + 1.81}]
    drop tr [expr {$clamp + 0.645}] [expr {$y - 0.18}]

    # itune clamp beside it, its drain taken to itune below the resistors
    set clamp_itune [expr {$clamp + 2.2}]
    device sky130_fd_pr__pfet_01v8 {w 0.42 l 1 guard 0 topc 1 botc 0} $clamp_itune $y
    rect metal1 [expr {$clamp_itune - 0.76}] [expr {$y - 0.1}] [expr {$clamp_itune + 0.2}] [expr {$y + 1.81}]
    set itune_drain_x [expr {$clamp_itune + 0.645}]
    set itune_drain_y [expr {$y - 0.18}]
    via1 $itune_drain_x $itune_drain_y

    # well and vdd tap rail
    set well_left  [expr {$first_unit - 10.29 - 0.6}]
    set well_right [expr {$clamp_itune + 0.79 + 0.6}]
    rect nwell $well_left [expr {$y - 1.35}] $well_right [expr {$y + 2.0}]
    rect nsubdiff [expr {$well_left + 0.3}] [expr {$y + 1.4}] [expr {$well_right - 0.3}] [expr {$y + 1.81}]
    rect nsubdiffcont [expr {$well_left + 0.42}] [expr {$y + 1.52}] [expr {$well_right - 0.42}] [expr {$y + 1.69}]
    rect locali [expr {$well_left + 0.3}] [expr {$y + 1.4}] [expr {$well_right - 0.3}] [expr {$y + 1.81}]
    rect mcon [expr {$well_left + 0.5}] [expr {$y + 1.52}] [expr {$well_right - 0.5}] [expr {$y + 1.69}]
    rect metal1 [expr {$well_left + 0.3}] [expr {$y + 1.4}] [expr {$well_right - 0.3}] [expr {$y + 1.81}]

    # ------------------------------------------------------------------------
    # NMOS row
    # ------------------------------------------------------------------------

    set y $row_y

    # M1 replica on the E-level diode
    set m1r [expr {4.0 + 1.29}]
    set de  [expr {$m1r + 1.29 + 0.5 + 2.29}]
    device sky130_fd_pr__nfet_01v8 {w 4 l 2 guard 0 topc 1 botc 0} $m1r $y
    nfet_wide $de $y
    rect metal1 [expr {$m1r - 1.26}] [expr {$y + 1.7}] [expr {$m1r - 0.6}] [expr {$y + 2.235}]
    nfet_wide_diode $de $y
    rect metal1 [expr {$m1r + 1.03}] [expr {$y - 0.4}] [expr {$de - 2.03}] [expr {$y + 0.1}]
    drop ref [expr {$m1r - 1.145}] [expr {$y - 0.155}]
    drop vss [expr {$de + 2.145}] [expr {$y - 0.155}]

    # buffer replica and M4 replica
    set mar [expr {$de + 2.29 + 2.0 + 2.29}]
    set m4r [expr {$mar + 2.29 + 0.5 + 2.29}]
    nfet_wide $mar $y
    nfet_wide $m4r $y
    nfet_wide_diode $mar $y
    nfet_wide_diode $m4r $y
    rect metal1 [expr {$mar + 2.03}] [expr {$y - 0.4}] [expr {$m4r - 2.03}] [expr {$y + 0.1}]
    drop vg [expr {$mar - 2.145}] [expr {$y - 0.155}]
    drop tr [expr {$m4r + 2.145}] [expr {$y - 0.155}]

    # follower, drain xa on the left, source va on the right
    set ma [expr {$m4r + 2.29 + 2.0 + 2.29}]
    nfet_wide $ma $y
    drop xa [expr {$ma - 2.145}] [expr {$y - 0.155}]
    drop vg $ma [expr {$y + 5.12}]

    # shunt stack, va on the left, vss on the right
    set shunt [expr {$ma + 2.29 + 0.5 + 10.29}]
    rect metal1 [expr {$ma + 2.03}] [expr {$y - 0.4}] [expr {$shunt - 10.03}] [expr {$y + 0.09}]
    drop va [expr {$ma + 2.145}] [expr {$y - 0.155}]
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$shunt + $k * 21.08}]
        device sky130_fd_pr__nfet_01v8 {w 0.5 l 20 guard 0 topc 1 botc 0} $x $y
        if {$k < 3} {
            rect metal1 [expr {$x + 10.03}] [expr {$y - 0.405}] [expr {$x + 21.08 - 10.03}] [expr {$y + 0.095}]
        }
    }
    set shunt_last [expr {$shunt + 3 * 21.08}]
    rect metal1 [expr {$shunt - 9.98}] [expr {$y + 0.255}] [expr {$shunt_last + 9.98}] [expr {$y + 0.485}]
    drop xa [expr {$shunt + 21.08}] [expr {$y + 0.37}]
    drop vss [expr {$shunt_last + 10.145}] [expr {$y - 0.155}]

    # ------------------------------------------------------------------------
    # Resistors, one snake each, both ends at the bottom
    # ------------------------------------------------------------------------

    # Magic extracts a snake of n segments of length l as n l + 0.13 (n - 1)
    # + 1.2 um, which gives 447.1 um and 181.8 um here. A segment length off
    # the 0.02 um grid extracts up to 1.5% long, so l stays on that grid.

    set rt_length   7.56
    set rt_segments 58
    set rt_y        [expr {8.0 + $rt_length / 2.0 + 1.34}]
    set rt_half     [expr {($rt_segments - 1) * 0.83 / 2.0}]
    set rt          [expr {$shunt_last + 10.29 + 2.5 + $rt_half + 0.175}]
    snake $rt_length $rt_segments $rt $rt_y
    set end [snake_end $rt_length [expr {$rt - $rt_half}] $rt_y]
    drop tr [expr {$rt - $rt_half}] $end
    set end [snake_end $rt_length [expr {$rt + $rt_half}] $rt_y]
    drop vss [expr {$rt + $rt_half}] $end

    set rf_length   7.40
    set rf_segments 24
    set rf_y        [expr {8.0 + $rf_length / 2.0 + 1.34}]
    set rf_half     [expr {($rf_segments - 1) * 0.83 / 2.0}]
    set rf          [expr {$rt + $rt_half + 2.5 + $rf_half}]
    snake $rf_length $rf_segments $rf $rf_y
    set end [snake_end $rf_length [expr {$rf - $rf_half}] $rf_y]
    drop va [expr {$rf - $rf_half}] $end
    set itune_x [expr {$rf + $rf_half}]
    set end [snake_end $rf_length $itune_x $rf_y]
    via1 $itune_x $end
    column itune $itune_x 0 $end

    # itune clamp drain on metal3 above the channel, into the itune column
    set itune_join [expr {$end - 0.2}]
    column itune $itune_drain_x $itune_join $itune_drain_y
    via2 $itune_drain_x $itune_join
    via2 $itune_x $itune_join
    rect metal3 [expr {$itune_x - 0.2}] [expr {$itune_join - 0.2}] [expr {$itune_drain_x + 0.2}] [expr {$itune_join + 0.2}]
    puts "tuning: itune clamp joined at y $itune_join"

    # itune clamp to vss, an n+ diode in the substrate beside the itune column
    set diode_x [expr {$itune_x + 2.0}]
    set diode_y 4.0
    device sky130_fd_pr__diode_pw2nd_05v5 {w 1 l 1 area 1 peri 4} $diode_x $diode_y
    rect metal1 [expr {$itune_x - 0.18}] [expr {$diode_y - 0.16}] [expr {$diode_x + 0.5}] [expr {$diode_y + 0.16}]
    via1 $itune_x $diode_y

    # ------------------------------------------------------------------------
    # Substrate tap rail under the NMOS row
    # ------------------------------------------------------------------------

    set tap_left  3.0
    set tap_right [expr {$shunt_last + 10.29 + 1.0}]
    rect psubdiff $tap_left $ptap_y $tap_right [expr {$ptap_y + 0.42}]
    rect psubdiffcont [expr {$tap_left + 0.12}] [expr {$ptap_y + 0.125}] [expr {$tap_right - 0.12}] [expr {$ptap_y + 0.295}]
    rect locali $tap_left $ptap_y $tap_right [expr {$ptap_y + 0.42}]
    rect mcon [expr {$tap_left + 0.2}] [expr {$ptap_y + 0.125}] [expr {$tap_right - 0.2}] [expr {$ptap_y + 0.295}]
    rect metal1 $tap_left $ptap_y $tap_right [expr {$ptap_y + 0.42}]

    # the vss column of the shunt stack crosses the rail
    via1 [expr {$shunt_last + 10.145}] [expr {$ptap_y + 0.21}]

    # ------------------------------------------------------------------------
    # Buffer pole capacitor, xa on the top plate
    # ------------------------------------------------------------------------

    set cap [expr {$well_right + 1.0 + 11.93}]
    device sky130_fd_pr__cap_mim_m3_1 {w 22 l 22} $cap $cap_y

    # The vss track runs into the left edge of the bottom plate. The top
    # plate leaves on metal4 for the end of the xa track, whose metal3 stays
    # 1.34 um clear of the top plate (capm.11), as every other track does.
    track_extent vss [expr {$cap - 12.13}]
    rect metal4 [expr {$cap - 13.75}] [expr {$track_y(xa) - 0.25}] [expr {$cap - 10.5}] [expr {$track_y(xa) + 0.25}]
    via3 [expr {$cap - 13.5}] $track_y(xa)
    track_extent xa [expr {$cap - 13.5}]

    # ------------------------------------------------------------------------
    # Bottom pins and channel tracks
    # ------------------------------------------------------------------------

    # vdd down from the tap rail at the left end of the well
    set vdd_x [expr {$well_left + 0.7}]
    via1 $vdd_x [expr {$pmos_y + 1.605}]
    column vdd $vdd_x 0 [expr {$pmos_y + 1.605}]

    # pb and pc down from their gate lines
    set pb_x [expr {$first_unit - 6.0}]
    via1 $pb_x [expr {$pmos_y + 0.64}]
    column pb $pb_x 0 [expr {$pmos_y + 0.64}]
    set pc_x [expr {$shunt - 0.69}]
    via1 $pc_x [expr {$pmos_y - 1.0}]
    column pc $pc_x 0 [expr {$pmos_y - 1.0}]

    # ref, va and vss up to their tracks
    set ref_x  [expr {$pc_x + 3.0}]
    set va_x   [expr {$ref_x + 3.0}]
    set vss_x  [expr {$va_x + 3.0}]
    set nb_x   [expr {$vss_x + 3.0}]
    set nc_x   [expr {$nb_x + 3.0}]
    foreach {net x} [list ref $ref_x va $va_x vss $vss_x] {
        column $net $x 0 $track_y($net)
        via2 $x $track_y($net)
        track_extent $net $x
    }

    foreach net [array names track_span] {
        lassign $track_span($net) low high
        set half [expr {$track_width / 2.0}]
        rect metal3 [expr {$low - 0.2}] [expr {$track_y($net) - $half}] [expr {$high + 0.2}] [expr {$track_y($net) + $half}]
    }

    # ports in the order of the subcircuit
    pin vdd   1 $vdd_x
    pin vss   2 $vss_x
    pin va    3 $va_x
    pin itune 4 $itune_x
    pin ref   5 $ref_x
    pin pb    6 $pb_x
    pin pc    7 $pc_x
    pin nb    8 $nb_x
    pin nc    9 $nc_x

    # ------------------------------------------------------------------------
    # Spacing check of the vertical metal2
    # ------------------------------------------------------------------------

    set count [llength $columns]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $columns $i] xa ya1 ya2 neta
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $columns $j] xb yb1 yb2 netb
            if {$neta eq $netb} continue
            if {abs($xa - $xb) < $column_pitch && $ya1 < $yb2 + 0.4 && $yb1 < $ya2 + 0.4} {
                error "tuning: metal2 of $neta at x $xa and of $netb at x $xb overlap"
            }
        }
    }

    # ------------------------------------------------------------------------
    # Outline
    # ------------------------------------------------------------------------

    set width  [snap [expr {$cap + 11.93 + 0.5}]]
    set height [snap [expr {max($cap_y + 11.2, $pmos_y + 2.0) + 0.2}]]
    set size(tuning) [list $width $height]
    select clear
    box values 0 0 0 0
}

tuning_layout::draw
