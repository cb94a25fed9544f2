# ----------------------------------------------------------------------------
# bias_tree.tcl    gate lines of the unit sources, ports on the bottom edge
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# One level of rows, a row a gate line, beside the three resistors and the
# bypass capacitors. The lower capacitors route to a short channel between
# the two capacitor rows, everything else to the channel above the rows,
# where local nets share tracks. The port trunks stand in a spine on the
# left.

namespace eval bias_tree_layout {
    variable ports {vdd vss nb nc pb pc pbd pcl}

    # spine, trunks 1.5 um apart for their pins
    variable trunks {
        vdd  1.5    vss  3.0    nb   4.5    nc   6.0
        pb   7.5    pc   9.0    pbd  10.5   pcl  12.0
    }

    # resistors, 8 segments of 33.48 um extract as 269.95 um
    variable segments 8
    variable segment  33.48
    variable snake_x  13.5

    # space between rows of one kind, and between PMOS and NMOS
    variable gap      2.5
    variable gap_kind 3.5

    # substrate ring, the row bottoms and the row centre line
    variable ring_bottom 1.3
    variable level_one   2.3
    variable centre      13.365
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# sum of the ring widths of a row
proc bias_tree_layout::row_width {items} {
    set width 0.0
    foreach item $items {
        lassign $item type w l source gate drain turned
        lassign [draw::ring_extent $type $w $l [expr {$turned eq "turned"}]] across
        set width [expr {$width + 2.0 * $across}]
    }
    return $width
}

# Five w = 0.5 nfets in series and a dummy, from left on the row centre
# line. The w = 0.5 strips are too narrow for two stubs, so the devices
# are turned alternately up and down and each joint is a metal1 bridge at
# the top or the bottom, clear of the gate strips. Returns the right end.
proc bias_tree_layout::stack {cell left yc} {
    set half   1.035
    set edge   10.145
    set offset 0.525
    set xs {}
    for {set k 0} {$k < 6} {incr k} {
        set xc [expr {$left + $half * (2 * $k + 1)}]
        lappend xs $xc
        set down [expr {$k % 2}]
        draw::device $cell sky130_fd_pr__nfet_01v8 {w 0.5 l 20 nf 1 guard 1} \
            $xc $yc [expr {$down ? 270 : 90}] centre
        set gate [expr {$xc + ($down ? -$offset : $offset)}]
        draw::via via1 $gate $yc
        draw::keep [expr {$k < 5 ? "nc" : "vss"}] $gate $yc
    }

    # joints nc1 to nc4, top and bottom in turn
    for {set j 0} {$j < 4} {incr j} {
        set side [expr {$j % 2 ? -1 : 1}]
        set xa [lindex $xs $j]
        set xb [lindex $xs [expr {$j + 1}]]
        set inner [expr {$yc + $side * 10.03}]
        set outer [expr {$yc + $side * 10.7}]
        set level [expr {$yc + $side * 10.4}]
        draw::rect metal1 [expr {$xa - 0.25}] $inner [expr {$xa + 0.25}] $outer
        draw::rect metal1 [expr {$xb - 0.25}] $inner [expr {$xb + 0.25}] $outer
        draw::rect metal1 [expr {$xa - 0.25}] $level [expr {$xb + 0.25}] $outer
    }

    # first drain on its gate, last source on vss
    set x [lindex $xs 0]
    draw::rect metal1 [expr {$x - 0.25}] [expr {$yc - 10.26}] [expr {$x + 0.64}] [expr {$yc - 9.8}]
    set x [lindex $xs 4]
    draw::via via1 $x [expr {$yc + $edge}]
    draw::keep vss $x [expr {$yc + $edge}]

    # dummy, drain and source on its gate
    set x [lindex $xs 5]
    draw::rect metal1 [expr {$x - 0.64}] [expr {$yc + 9.8}] [expr {$x + 0.25}] [expr {$yc + 10.26}]
    draw::rect metal1 [expr {$x - 0.64}] [expr {$yc - 10.26}] [expr {$x + 0.25}] [expr {$yc - 9.8}]

    return [expr {$left + 12 * $half}]
}

# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

proc bias_tree_layout::draw {} {
    variable ports
    variable trunks
    variable segments
    variable segment
    variable snake_x
    variable gap
    variable gap_kind
    variable ring_bottom
    variable level_one
    variable centre

    set cell bias_tree
    draw::fresh $cell
    draw::reset $trunks

    # ------------------------------------------------------------------------
    # Rows, a row a gate line
    # ------------------------------------------------------------------------

    set pmos_dummy {pfet_01v8 1 20 vdd vdd vdd turned}
    set nmos_dummy {nfet_01v8 2 20 vss vss vss turned}

    # pcl gates, the degenerated diode beside the pbd cascodes
    set pcl_items {
        {pfet_01v8_lvt 1 20 vdd vdd vdd turned}
        {pfet_01v8_lvt 1 20 pla pcl pcl turned}
        {pfet_01v8_lvt 5 2 pdd pcl pbd turned}
        {pfet_01v8_lvt 5 2 pdd pcl pbd turned}
        {pfet_01v8_lvt 5 2 vdd vdd vdd turned}
    }

    # pbd units
    set unit {pfet_01v8 1 20 pda pbd pdd turned}
    set pbd_items [list $pmos_dummy $unit $unit $unit $unit $unit $pmos_dummy]

    # pb units, the nc source first
    set unit {pfet_01v8 1 20 vdd pb pref turned}
    set pb_items [list $pmos_dummy {pfet_01v8 1 20 vdd pb nc turned} \
                      $unit $unit $unit $unit $unit $pmos_dummy]

    # pc gates, the pb cascodes and then the weak diode
    set unit {pfet_01v8 1 2 pref pc pb turned}
    set pc_items [list {pfet_01v8 1 2 vdd vdd vdd turned} $unit $unit $unit $unit $unit \
                      {pfet_01v8 1 20 pc1 pc pc turned} {pfet_01v8 1 20 vdd pc pc1 turned} \
                      $pmos_dummy]

    # nc gates, the cascode units and then the weak diode stack
    set nc_items {
        {nfet_01v8 2 2 vss vss vss turned}
        {nfet_01v8 2 2 nref nc nb turned}
        {nfet_01v8 2 2 nref nc nb turned}
        {nfet_01v8 2 2 pcn nc pc turned}
        {nfet_01v8 2 2 pln nc pcl turned}
        {nfet_01v8 2 2 pdn1 nc pbd turned}
        {nfet_01v8 2 2 pdn2 nc pbd turned}
    }
    set stack_width [expr {12 * 1.035}]

    # nb units
    set nb_items [list $nmos_dummy \
        {nfet_01v8 2 20 vss nb nref turned} {nfet_01v8 2 20 vss nb nref turned} \
        {nfet_01v8 2 20 vss nb pb turned}   {nfet_01v8 2 20 vss nb pb turned} \
        {nfet_01v8 2 20 vss nb pcn turned}  {nfet_01v8 2 20 vss nb pln turned} \
        {nfet_01v8 2 20 vss nb pdn1 turned} {nfet_01v8 2 20 vss nb pdn2 turned} \
        $nmos_dummy]

    # bypass capacitors in two rows
    set lower_caps {
        {pfet_01v8 10 10 vdd pb vdd}
        {pfet_01v8 10 10 vdd pc vdd}
        {pfet_01v8 10 10 vdd pbd vdd}
    }
    set upper_pmos {{pfet_01v8 10 10 vdd pcl vdd}}
    set upper_nmos {
        {nfet_01v8 10 10 vss nb vss}
        {nfet_01v8 10 10 vss nc vss}
    }

    # lefts from the resistors rightwards
    set half  [expr {($segments - 1) * 0.83 / 2.0 + 0.175}]
    set pitch [expr {2.0 * $half + 1.42}]
    set x [expr {$snake_x + 3 * $pitch + 0.42 + 3.0}]
    foreach {name items space} [list \
            pcl $pcl_items $gap pbd $pbd_items $gap pb $pb_items $gap \
            pc $pc_items $gap_kind nc $nc_items $gap nb $nb_items $gap_kind] {
        set left($name) $x
        set x [expr {$x + [row_width $items] + $space}]
        if {$name eq "nc"} {
            set x [expr {$x + $stack_width}]
        }
    }
    set cap_left $x

    # ------------------------------------------------------------------------
    # Lower capacitors and their channel
    # ------------------------------------------------------------------------

    # The tracks cross the rows on metal3, where the rows have nothing.
    lassign [draw::mos_row $cell $lower_caps $cap_left $level_one] top
    set top [draw::channel $top {vdd pb pc pbd}]
    set cap_bottom [expr {$top + 0.6}]

    # ------------------------------------------------------------------------
    # Resistors, rows and upper capacitors
    # ------------------------------------------------------------------------

    set x [expr {$snake_x + $half + 0.92}]
    set snake_y [expr {$level_one + 1.2 + $segment / 2.0 + 1.34}]
    foreach net {pla pda pda} {
        draw::snake $cell vdd $net $segment $segments $x $snake_y
        set x [expr {$x + $pitch}]
    }

    foreach name {pcl pbd pb pc nb} {
        draw::mos_row $cell [set ${name}_items] $left($name) $level_one
    }
    set unit_bottom [expr {$centre - (1.715 + 0.35)}]
    lassign [draw::mos_row $cell $nc_items $left(nc) $unit_bottom] top right
    stack $cell $right $centre
    set rows_top [expr {$centre + 11.065}]

    lassign [draw::mos_row $cell $upper_pmos $cap_left $cap_bottom] top_pmos right
    lassign [draw::mos_row $cell $upper_nmos [expr {$right + $gap_kind}] $cap_bottom] top_nmos right

    # clamps on the resistor nodes, between the stubs over their rows
    set pmos_unit [expr {2.0 * (0.5 + 0.83)}]
    set y [expr {$rows_top + 4.0}]
    draw::diode $cell pla 1 1 [expr {$left(pcl) + 0.5 * $pmos_unit + 1.615}] $y
    draw::diode $cell pda 1 1 [expr {$left(pbd) + 1.5 * $pmos_unit + 1.615}] $y

    # ------------------------------------------------------------------------
    # Channel
    # ------------------------------------------------------------------------

    set bottom [tcl::mathfunc::max $rows_top $top_pmos $top_nmos]
    # nb at the bottom beside vss, because ripple on nb moves every NMOS
    # sink of the filter; beside vdd and nc it read 24 and 28 fF
    set top [draw::packed_channel $bottom {nb vss nc pcl pbd pc pb vdd}]

    # The source and drain stubs of a turned w = 1 PMOS dummy are too close
    # for two via2 pads on one track.
    set first [expr {0.5 * $pmos_unit}]
    set dummies [list \
        [expr {$left(pcl) + $first}] 10.145 \
        [expr {$left(pbd) + $first}] 10.145 \
        [expr {$left(pb) - $gap - $first}] 10.145 \
        [expr {$left(pb) + $first}] 10.145 \
        [expr {$left(pc) - $gap - $first}] 10.145 \
        [expr {$left(pc) + $first}] 1.145 \
        [expr {$left(nc) - $gap_kind - $first}] 10.145]
    foreach {x offset} $dummies {
        draw::join_stubs vdd [expr {$x - 0.25}] [expr {$x + 0.25}] [expr {$centre + $offset}]
    }

    # ------------------------------------------------------------------------
    # Substrate ring, trunks and pins
    # ------------------------------------------------------------------------

    set width    [draw::snap [expr {$right + 1.9}]]
    draw::finish $cell $ports $width $ring_bottom $top
}

bias_tree_layout::draw
