# ----------------------------------------------------------------------------
# output_mirror.tcl    output mirror layout, ports on the bottom edge
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Every unit stands in its own column, its snake over its PMOS over its
# cascode, and the sinks stand under columns 1 to 7, so that each copy's
# cascode drain runs straight down to its sink's. The gate lines (s, pcl,
# nc, nb) are metal3 along the gate contacts, and the port trunks rise over
# the dummy column on the left.

namespace eval output_mirror_layout {

    # ------------------------------------------------------------------------
    # Floorplan, microns
    # ------------------------------------------------------------------------

    # ports in the subcircuit's order, s the leftmost pin
    variable ports  {vdd vss s iout ca cb nb nc pcl}
    variable trunks {s 4.5  vdd 6.5  vss 8.5  iout 10.5  ca 12.5  cb 14.5  nb 16.5  nc 18.5  pcl 20.5}

    # PMOS columns d o a b a o d and sinks o a b a o, each between dummies
    variable columns {dummy s iout ca cb ca iout s dummy}
    variable units   {{} xd1 xo1 xa1 xb1 xa2 xo2 xd2 {}}
    variable sinks   {dummy iout ca cb ca iout dummy}

    variable left         3.0
    variable pitch        21.43
    variable sink_y       3.5
    variable pmos_y       22.375
    variable track_y
    array set track_y {
        iout   9.8
        ca     10.6
        cb     11.4
    }

    # one snake of 24 segments, extracted as 270.1 um
    variable segment      11.08
    variable segments     24
    variable snake_pitch  0.83

    # Bottom of the snakes' end contacts above the PMOS row centre. The
    # well reaches 7.6 um above the row, because Magic takes fringe up to
    # 8 um beyond a well edge to the substrate, and S's gates lie inside.
    variable snake_lift   12.5
    variable width        200.0
}

# ----------------------------------------------------------------------------
# Wiring helpers
# ----------------------------------------------------------------------------

proc output_mirror_layout::riser {x y1 y2} {
    draw::rect metal2 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
}

proc output_mirror_layout::line {y x1 x2} {
    draw::rect metal3 [expr {min($x1, $x2) - 0.3}] [expr {$y - 0.2}] \
        [expr {max($x1, $x2) + 0.3}] [expr {$y + 0.2}]
}

# Ties the terminals of a dummy to its own guard ring on local interconnect.
# The ring is on the rail, so the LVS drops the dummy as shorted.
proc output_mirror_layout::tie_dummy {type w l xc yc} {
    lassign [draw::ring_extent $type $w $l 0] along across gate
    set strip [expr {$l / 2.0 + 0.145}]
    set quarter [expr {$w / 4.0}]
    foreach side {-1 1} {
        draw::rect locali [expr {$xc + $side * $along}] [expr {$yc - $quarter}] \
            [expr {$xc + $side * $strip}] [expr {$yc + $quarter}]
    }
    draw::rect locali [expr {$xc - $l / 4.0}] [expr {$yc + $gate}] \
        [expr {$xc + $l / 4.0}] [expr {$yc + $across}]
}

# Ties a source strip to the guard ring bar on its left.
proc output_mirror_layout::tie_source {type w l xc yc} {
    lassign [draw::ring_extent $type $w $l 0] along
    set quarter [expr {$w / 4.0}]
    draw::rect locali [expr {$xc - $along}] [expr {$yc - $quarter}] \
        [expr {$xc - $l / 2.0 - 0.145}] [expr {$yc + $quarter}]
}

# A cascode centred at (x, y) in its own guard ring, with contacts on its
# source, drain and upper (side 1) or lower (side -1) gate strip unless it
# is a dummy
proc output_mirror_layout::cascode {type w l x y dummy side} {
    draw::device output_mirror sky130_fd_pr__$type [list w $w l $l nf 1 guard 1] $x $y
    if {$dummy} {
        tie_dummy $type $w $l $x $y
        return
    }
    lassign [draw::ring_extent $type $w $l 0] along across gate
    set strip [expr {$l / 2.0 + 0.145}]
    draw::via via1 [expr {$x - $strip}] $y
    draw::via via1 [expr {$x + $strip}] $y
    draw::via via1 $x [expr {$y + $side * $gate}]
    draw::via via2 $x [expr {$y + $side * $gate}]
}

# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

proc output_mirror_layout::draw {} {
    variable ports
    variable trunks
    variable columns
    variable sinks
    variable units
    variable left
    variable pitch
    variable sink_y
    variable pmos_y
    variable track_y
    variable segment
    variable segments
    variable snake_pitch
    variable snake_lift
    variable width
    array set trunk $trunks

    draw::fresh output_mirror
    draw::reset $trunks

    # column centres
    set xu {}
    for {set k 0} {$k < 9} {incr k} {
        lappend xu [expr {$left + $pitch / 2.0 + $k * $pitch}]
    }
    set cascode_shift [expr {$pitch / 2.0 + 0.575}]

    # ------------------------------------------------------------------------
    # NMOS sinks, units over the bottom ring bar and cascodes on them
    # ------------------------------------------------------------------------

    set sink_left [expr {$left + $pitch}]
    set items {}
    foreach net $sinks {
        if {$net eq "dummy"} {
            lappend items {nfet_01v8 2 20 vss vss vss}
        } else {
            lappend items [list nfet_01v8 2 20 vss nb $net]
        }
    }
    draw::mos_row output_mirror $items $sink_left [expr {$sink_y - 2.135}]

    # the row's ring tie down to the ring bar
    draw::rect metal1 [expr {$sink_left - 2.0}] 0.2 [expr {$sink_left - 1.5}] [expr {$sink_y + 0.16}]

    set sink_cascode_y [expr {$sink_y + 3.57}]
    set nb_y [expr {$sink_y + 1.275}]
    set nc_y [expr {$sink_cascode_y + 1.275}]
    set nb_end $trunk(nb)
    set nc_end $trunk(nc)
    for {set j 0} {$j < 7} {incr j} {
        set net [lindex $sinks $j]
        set x [lindex $xu [expr {$j + 1}]]
        set xc [expr {$x + $cascode_shift}]
        set dummy [expr {$net eq "dummy"}]
        if {$dummy} {
            tie_dummy nfet_01v8 2 20 $x $sink_y
        } else {
            tie_source nfet_01v8 2 20 $x $sink_y
            draw::via via2 $x $nb_y
            set nb_end $x
        }
        cascode nfet_01v8 2 2 $xc $sink_cascode_y $dummy 1
        if {!$dummy} {
            riser [expr {$xc - 1.145}] $sink_y $sink_cascode_y
            set nc_end $xc
        }
    }
    line $nb_y $trunk(nb) $nb_end
    line $nc_y $trunk(nc) $nc_end

    # ------------------------------------------------------------------------
    # PMOS units and cascodes
    # ------------------------------------------------------------------------

    set items {}
    foreach net $columns {
        if {$net eq "dummy"} {
            lappend items {pfet_01v8_lvt 5 20 vdd vdd vdd}
        } else {
            lappend items {pfet_01v8_lvt 5 20 a s b}
        }
    }
    draw::mos_row output_mirror $items $left [expr {$pmos_y - 3.68}]

    set cascode_y [expr {$pmos_y - 6.66}]
    set s_y   [expr {$pmos_y - 2.82}]
    set pcl_y [expr {$cascode_y - 2.82}]
    set s_end   $trunk(s)
    set pcl_end $trunk(pcl)
    for {set k 0} {$k < 9} {incr k} {
        set net [lindex $columns $k]
        set x [lindex $xu $k]
        set xc [expr {$x + $cascode_shift}]
        set drain [expr {$xc + 1.145}]
        set dummy [expr {$net eq "dummy"}]
        cascode pfet_01v8_lvt 5 2 $xc $cascode_y $dummy -1
        if {$dummy} {
            tie_dummy pfet_01v8_lvt 5 20 $x $pmos_y
            continue
        }

        # unit drain to cascode source, lower gate strip on the s line, far
        # from the well's edges
        riser [expr {$x + 10.145}] $cascode_y $pmos_y
        draw::via via1 $x $s_y
        draw::via via2 $x $s_y
        set pcl_end $xc

        if {$net eq "s"} {
            # diode units, cascode drain up to the s line
            riser $drain $cascode_y $s_y
            draw::via via2 $drain $s_y
            set s_end [expr {max($s_end, $drain)}]
        } else {
            # copies, cascode drain straight down to the sink's drain
            riser $drain $sink_cascode_y $cascode_y
            draw::via via2 $drain $track_y($net)
            set reach($net) $drain
        }
    }
    line $s_y $trunk(s) $s_end
    line $pcl_y $trunk(pcl) $pcl_end
    foreach net {iout ca cb} {
        line $track_y($net) $trunk($net) $reach($net)
        draw::via via2 $trunk($net) $track_y($net)
    }
    draw::via via2 $trunk(s) $s_y
    draw::via via2 $trunk(pcl) $pcl_y

    # the row's ring tie to the vdd trunk, on metal3 over the s trunk
    draw::via via2 [expr {$left - 1.7}] $pmos_y
    draw::via via2 $trunk(vdd) $pmos_y
    line $pmos_y [expr {$left - 1.7}] $trunk(vdd)

    # ------------------------------------------------------------------------
    # Degeneration snakes, clamp diodes and the vdd track
    # ------------------------------------------------------------------------

    set bottom  [expr {$pmos_y + $snake_lift}]
    set centre  [expr {$bottom + $segment / 2.0 + 1.34}]
    set half    [expr {($segments - 1) * $snake_pitch / 2.0}]
    set diode_y [expr {$bottom - 3.51}]
    set vdd_y   $diode_y
    set vdd_end $trunk(vdd)
    set top     [expr {$bottom + $segment + 2.68}]
    set height  [draw::snap [expr {$top + 1.22}]]

    # one well over both rows, reaching up to the clamp diodes
    set right [expr {[lindex $xu 8] + $cascode_shift + 1.98}]
    draw::rect nwell [expr {$left - 0.265}] [expr {$cascode_y - 3.595}] $right [expr {$bottom - 4.905}]

    for {set k 0} {$k < 9} {incr k} {
        set x [lindex $xu $k]
        set first [expr {$x - 10.145}]
        set last  [expr {$first + 2.0 * $half}]
        draw::device output_mirror sky130_fd_pr__res_xhigh_po_0p35 \
            [list w 0.35 l $segment nx $segments snake 1 guard 0] [expr {$first + $half}] $centre

        # both ends out on local interconnect below the contacts, a dummy's
        # down to the tap under it
        set dummy [expr {[lindex $columns $k] eq "dummy"}]
        foreach end [list $first $last] {
            draw::rect locali [expr {$end - 0.175}] [expr {$bottom - 0.75}] [expr {$end + 0.175}] [expr {$bottom + 0.3}]
            draw::via mcon $end [expr {$bottom - 0.45}]
            if {$dummy} {
                draw::rect metal1 [expr {$end - 0.16}] [expr {$bottom - 2.0}] [expr {$end + 0.16}] [expr {$bottom - 0.3}]
            } else {
                draw::rect metal1 [expr {$end - 0.16}] [expr {$bottom - 1.6}] [expr {$end + 0.16}] [expr {$bottom - 0.3}]
                draw::via via1 $end [expr {$bottom - 1.25}]
            }
        }
        if {$dummy} continue

        # source riser with its clamp diode, and the vdd end to its track.
        # Each unit's source is labelled with its schematic name, and the
        # label is kept for the macro to repeat in its top cell, because the
        # units of one copy are alike and LVS alone cannot tell which node
        # is whose, while the noise twins must name each one.
        riser $first $pmos_y [expr {$bottom - 1.25}]
        draw::rect metal2 [expr {$first - 0.16}] [expr {$pmos_y + 2.0}] [expr {$first + 0.16}] [expr {$pmos_y + 2.4}]
        label [lindex $units $k]_a c metal2
        lappend ::probes(output_mirror) [list [lindex $units $k]_a $first [expr {$pmos_y + 2.2}] metal2]
        set diode_x [expr {$x - 8.3}]
        draw::device output_mirror sky130_fd_pr__diode_pw2nd_05v5 {w 1 l 1} $diode_x $diode_y
        draw::rect metal1 [expr {$first - 0.18}] [expr {$diode_y - 0.16}] $diode_x [expr {$diode_y + 0.16}]
        draw::rect locali [expr {$diode_x - 0.3}] [expr {$diode_y + 0.84}] [expr {$diode_x + 0.3}] [expr {$bottom - 2.1}]
        draw::via via1 $first $diode_y
        riser $last $vdd_y [expr {$bottom - 1.25}]
        draw::via via2 $last $vdd_y
        set vdd_end $last
    }
    line $vdd_y $trunk(vdd) $vdd_end
    draw::via via2 $trunk(vdd) $vdd_y

    # taps under the snakes, joined to the diode rings, and between them
    draw::tap p 0.2 [expr {$bottom - 2.2}] [expr {$width - 0.2}] [expr {$bottom - 1.78}]
    for {set k -1} {$k < 9} {incr k} {
        set x [expr {$left + $pitch * ($k + 1) - 0.6}]
        draw::tap p [expr {$x - 0.21}] [expr {$bottom - 1.78}] [expr {$x + 0.21}] [expr {$height - 0.42}]
    }

    # ------------------------------------------------------------------------
    # Ring, trunks and pins
    # ------------------------------------------------------------------------

    draw::ring p 0 0 $width $height

    riser $trunk(s)    0 $s_y
    riser $trunk(vdd)  0 $vdd_y
    riser $trunk(iout) 0 $track_y(iout)
    riser $trunk(ca)   0 $track_y(ca)
    riser $trunk(cb)   0 $track_y(cb)
    riser $trunk(nb)   0 $nb_y
    riser $trunk(nc)   0 $nc_y
    riser $trunk(pcl)  0 $pcl_y
    draw::via via2 $trunk(nb) $nb_y
    draw::via via2 $trunk(nc) $nc_y
    draw::via via1 $trunk(vss) 0.21

    draw::edge_pins output_mirror $ports $width $height bottom
    draw::outline $width $height
    puts [format "output_mirror: %.2f um by %.2f um" $width $height]
}

output_mirror_layout::draw
