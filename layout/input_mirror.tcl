# ----------------------------------------------------------------------------
# input_mirror.tcl    cascoded input mirror, ports on the bottom edge
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Two levels of rows, each with its channel above it. The lower level holds
# the bias resistors, the bias units and the mirror, the upper one the
# cascodes and the antenna tie-downs. The trunks stand in a spine on the
# left, except that of s, which runs down the right edge next to the
# output mirror.

namespace eval input_mirror_layout {
    variable ports {vdd vss iin s nc pbd pcl}

    # spine, port trunks 1.5 um apart for their pins, inner trunks between
    variable trunks {
        vdd  1.5    da   2.25   vss  3.0    oa   3.75
        iin  4.5    bb   5.25   nc   6.0    ba   6.75
        pbd  7.5    pcl  9.0
    }

    # resistors, 16 segments of 16.68 um extract as 270.03 um
    variable segments 16
    variable segment  16.68
    variable snake_x  10.5

    # row lefts, rings at their centre lines
    variable bias_left   42.4
    variable mirror_gap  3.5

    # substrate ring and the lower level
    variable ring_bottom 1.3
    variable level_one   2.3
}

# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

proc input_mirror_layout::draw {} {
    variable ports
    variable trunks
    variable segments
    variable segment
    variable snake_x
    variable bias_left
    variable mirror_gap
    variable ring_bottom
    variable level_one

    set cell input_mirror
    draw::fresh $cell

    # ring widths of the units
    set pmos_unit   [expr {2.0 * (0.5 + 0.83)}]
    set nmos_unit   [expr {2.0 * (2.0 + 0.785)}]
    set short_unit  [expr {2.0 * (1.0 + 0.715)}]
    set mirror_left [expr {$bias_left + 7 * $pmos_unit + $mirror_gap}]
    set right       [expr {$mirror_left + 6 * $nmos_unit}]
    set s_x         [draw::snap [expr {$right + 1.5}]]
    set width       [draw::snap [expr {$s_x + 1.9}]]
    draw::reset [concat $trunks [list s $s_x]]

    # ------------------------------------------------------------------------
    # Lower level
    # ------------------------------------------------------------------------

    # bias resistors, side by side on a shared tap
    set half    [expr {($segments - 1) * 0.83 / 2.0 + 0.175}]
    set pitch   [expr {2.0 * $half + 1.42}]
    set centre  [expr {$snake_x + $half + 0.92}]
    set snake_y [expr {$level_one + 1.2 + $segment / 2.0 + 1.34}]
    foreach name {xbr1 xbr2} {
        set snake_top [lindex [draw::snake $cell vdd ba $segment $segments $centre $snake_y] 3]
        set centre [expr {$centre + $pitch}]
    }

    # bias units, pb unit size, dummies at the ends
    set dummy {pfet_01v8 1 20 vdd vdd vdd turned}
    set unit  {pfet_01v8 1 20 ba pbd bb turned}
    set items [list $dummy $unit $unit $unit $unit $unit $dummy]
    lassign [draw::mos_row $cell $items $bias_left $level_one] top_bias

    # mirror, diode and output interdigitated, dummies at the ends
    set dummy  {nfet_01v8 4 20 vss vss vss turned}
    set diode  {nfet_01v8 4 20 vss iin da turned}
    set output {nfet_01v8 4 20 vss iin oa turned}
    set items [list $dummy $diode $output $output $diode $dummy]
    lassign [draw::mos_row $cell $items $mirror_left $level_one] top_mirror

    # clamp on the resistor node, low in the gap before the bias units
    draw::diode $cell ba 1 1 [expr {$bias_left - 2.2}] [expr {$level_one + 2.7}]

    set bottom [tcl::mathfunc::max $top_bias $top_mirror $snake_top]
    set top [draw::channel $bottom {vss vdd ba bb pbd iin da oa}]

    # The source and drain stubs of a turned w = 1 dummy are too close for
    # two via2 pads on one track.
    foreach k {0 6} {
        set xc [expr {$bias_left + ($k + 0.5) * $pmos_unit}]
        draw::join_stubs vdd [expr {$xc - 0.25}] [expr {$xc + 0.25}] [expr {$level_one + 11.065 + 10.145}]
    }

    # ------------------------------------------------------------------------
    # Upper level
    # ------------------------------------------------------------------------

    set level_two [expr {$top + 0.6}]

    # bias cascodes
    set cascode {pfet_01v8_lvt 5 2 bb pcl iin}
    lassign [draw::mos_row $cell [list $cascode $cascode] $bias_left $level_two] top_bias right_bias

    # mirror cascodes, right-aligned so that s stays short
    set dummy {nfet_01v8 4 2 vss vss vss}
    set items [list $dummy {nfet_01v8 4 2 da nc iin} {nfet_01v8 4 2 oa nc s} $dummy]
    set cascode_left [expr {$right - 4 * $short_unit}]
    lassign [draw::mos_row $cell $items $cascode_left $level_two] top_mirror

    # tie-downs of the ports that reach only gates here
    set y [expr {$level_two + 3.68}]
    draw::diode $cell pcl 0.45 0.45 [expr {$right_bias + 3.0}] $y
    draw::diode $cell pbd 0.45 0.45 [expr {$right_bias + 6.0}] $y
    draw::diode $cell nc 0.45 0.45 [expr {$cascode_left - 4.0}] $y

    set bottom [expr {max($top_bias, $top_mirror)}]
    set top [draw::channel $bottom {s oa da iin nc pcl pbd bb vss vdd}]

    # ------------------------------------------------------------------------
    # Substrate ring, trunks and pins
    # ------------------------------------------------------------------------

    draw::finish $cell $ports $width $ring_bottom $top
}

input_mirror_layout::draw
