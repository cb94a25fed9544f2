# ----------------------------------------------------------------------------
# capacitors.tcl    MIM arrays CA and CB with dummy ring
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Dimensions
# ----------------------------------------------------------------------------

array set capacitors_dim {
    columns     11
    rows        8
    margin      1.5
    ring_w      0.42
    tie_pitch   16.0
    pitch_x     32.0
    pitch_y     31.0
    plate_dx    -0.73
    plate_half  14.8
    strap_w     2.0
    strap_off   5.0
    via4_w      1.6
    via4_h      24.0
    bus_w       4.0
    bus_ca_y    312.0
    bus_cb_y    318.0
    pin_w       2.0
    pin_off     40.0
    top         326.0
}

# The x pitch lets the metal4 of each unit's plate contact clear the next
# top plate by 0.55 um. The y pitch leaves 1.0 um between MIM plates, where
# capm.2a asks 0.84 um. plate_dx is the unit origin to the centre of its
# top plate, which the generator draws off centre. Every position below is
# taken from the corner of the unit grid, margin inside the cell, where a
# substrate tap ring under the edge of the plate sheet surrounds the array.

# ----------------------------------------------------------------------------
# Assignment
# ----------------------------------------------------------------------------

# Checkerboard over the active units. Alone it leaves the CA centroid 1/22
# of a row below the middle, so the units at rows 4 and 5 of both edge
# columns are swapped. Both centroids then sit on the centre of the array,
# each net keeps 17 of the 34 edge units, and the pattern stays mirrored
# about the vertical axis.
proc capacitors_assign {} {
    global capacitors_dim capacitors_net
    set columns $capacitors_dim(columns)
    set rows    $capacitors_dim(rows)

    for {set c 0} {$c < $columns} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            set capacitors_net($c,$r) [expr {($r + $c) % 2 == 0 ? "ca" : "cb"}]
        }
    }
    foreach c [list 0 [expr {$columns - 1}]] {
        set capacitors_net($c,4) cb
        set capacitors_net($c,5) ca
    }

    foreach n {ca cb} {
        set count($n) 0
        set sum_c($n) 0
        set sum_r($n) 0
        set edge($n) 0
    }
    foreach key [array names capacitors_net] {
        lassign [split $key ,] c r
        set n $capacitors_net($key)
        incr count($n)
        incr sum_c($n) $c
        incr sum_r($n) $r
        if {$c == 0 || $r == 0 || $c == $columns - 1 || $r == $rows - 1} {
            incr edge($n)
        }
    }
    foreach n {ca cb} {
        puts [format "capacitors: %s, %d units, centroid (%.3f, %.3f), %d edge units" $n $count($n) \
            [expr {double($sum_c($n)) / $count($n)}] [expr {double($sum_r($n)) / $count($n)}] $edge($n)]
    }
}

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

# Every unit is flattened into the array, since metal and vias drawn over
# instances would be checked as overlaps between cells.
proc capacitors_units {} {
    global capacitors_dim
    draw::fresh capacitors
    set grid_x [expr {$capacitors_dim(columns) + 2}]
    set grid_y [expr {$capacitors_dim(rows) + 2}]
    set m $capacitors_dim(margin)

    for {set i 0} {$i < $grid_x} {incr i} {
        for {set j 0} {$j < $grid_y} {incr j} {
            set x [expr {$m + ($i + 0.5) * $capacitors_dim(pitch_x)}]
            set y [expr {$m + ($j + 0.5) * $capacitors_dim(pitch_y)}]
            draw::device capacitors sky130_fd_pr__cap_mim_m3_1 {w 30 l 30} $x $y   ;# generator's largest unit, 1.82 pF
        }
    }

    # dummy ring, top plate tied to its own bottom-plate contact
    for {set i 0} {$i < $grid_x} {incr i} {
        for {set j 0} {$j < $grid_y} {incr j} {
            if {$i == 0 || $j == 0 || $i == $grid_x - 1 || $j == $grid_y - 1} {
                set x [expr {$m + ($i + 0.5) * $capacitors_dim(pitch_x)}]
                set y [expr {$m + ($j + 0.5) * $capacitors_dim(pitch_y)}]
                draw::rect metal4 [expr {$x + 13.9}] [expr {$y - 14.0}] [expr {$x + 15.6}] [expr {$y + 14.0}]
            }
        }
    }

    # bottom plates, one sheet on vss over the tap ring, tied to it all round
    set width  [expr {$grid_x * $capacitors_dim(pitch_x) + 2 * $m}]
    set height [expr {$grid_y * $capacitors_dim(pitch_y) + 2 * $m}]
    set ring   $capacitors_dim(ring_w)
    set tie    [expr {$ring / 2.0}]
    set step   $capacitors_dim(tie_pitch)
    draw::rect metal3 0 0 $width $height
    draw::ring p 0 0 $width $height $ring
    for {set x $step} {$x < $width - 1.0} {set x [expr {$x + $step}]} {
        draw::stack metal1 metal3 $x $tie
        draw::stack metal1 metal3 $x [expr {$height - $tie}]
    }
    for {set y $step} {$y < $height - 1.0} {set y [expr {$y + $step}]} {
        draw::stack metal1 metal3 $tie $y
        draw::stack metal1 metal3 [expr {$width - $tie}] $y
    }
}

# ----------------------------------------------------------------------------
# Top plates
# ----------------------------------------------------------------------------

# Two metal5 straps run up each column, one for each net, and each unit has
# a via4 to the strap of its own net. The CA straps end on the lower metal4
# bus and the CB straps cross it to the upper one. Every strap crosses the
# other net's plates, so the straps are kept near the metal5 minimum width
# to hold the coupling between CA and CB under 1 pF.
proc capacitors_plates {} {
    global capacitors_dim capacitors_net
    set columns $capacitors_dim(columns)
    set pitch_x $capacitors_dim(pitch_x)
    set pitch_y $capacitors_dim(pitch_y)
    set off     $capacitors_dim(strap_off)
    set hw      [expr {$capacitors_dim(strap_w) / 2.0}]
    set vw      [expr {$capacitors_dim(via4_w) / 2.0}]
    set vh      [expr {$capacitors_dim(via4_h) / 2.0}]
    set bus_w   $capacitors_dim(bus_w)
    set m       $capacitors_dim(margin)
    set bus_y(ca) [expr {$m + $capacitors_dim(bus_ca_y)}]
    set bus_y(cb) [expr {$m + $capacitors_dim(bus_cb_y)}]
    set strap_y0 [expr {$m + 1.5 * $pitch_y - $capacitors_dim(plate_half)}]

    for {set c 0} {$c < $columns} {incr c} {
        set xc [expr {$m + ($c + 1.5) * $pitch_x + $capacitors_dim(plate_dx)}]
        set strap_x(ca) [expr {$xc - $off}]
        set strap_x(cb) [expr {$xc + $off}]

        foreach n {ca cb} {
            set sx $strap_x($n)
            draw::rect m5 [expr {$sx - $hw}] $strap_y0 [expr {$sx + $hw}] [expr {$bus_y($n) + $bus_w}]
            draw::rect via4 [expr {$sx - $vw}] [expr {$bus_y($n) + 0.4}] [expr {$sx + $vw}] [expr {$bus_y($n) + $bus_w - 0.4}]
        }

        for {set r 0} {$r < $capacitors_dim(rows)} {incr r} {
            set sx $strap_x($capacitors_net($c,$r))
            set yc [expr {$m + ($r + 1.5) * $pitch_y}]
            draw::rect via4 [expr {$sx - $vw}] [expr {$yc - $vh}] [expr {$sx + $vw}] [expr {$yc + $vh}]
        }
    }

    # buses on metal4 above the dummy row
    set x0 [expr {$m + 1.5 * $pitch_x + $capacitors_dim(plate_dx) - $off - $hw}]
    set x1 [expr {$m + ($columns + 0.5) * $pitch_x + $capacitors_dim(plate_dx) + $off + $hw}]
    foreach n {ca cb} {
        draw::rect m4 $x0 $bus_y($n) $x1 [expr {$bus_y($n) + $bus_w}]
    }
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

# CA sits left of the centre and CB right of it by the same distance, so
# that integrator A on the left and the mirrored B on the right reach their
# own capacitor over equal wires. The vss pin rises from the plate sheet.
proc capacitors_pins {} {
    global capacitors_dim pins size
    set m      $capacitors_dim(margin)
    set width  [expr {($capacitors_dim(columns) + 2) * $capacitors_dim(pitch_x) + 2 * $m}]
    set height [expr {($capacitors_dim(rows) + 2) * $capacitors_dim(pitch_y) + 2 * $m}]
    set top    [expr {$capacitors_dim(top) + $m}]
    set hw     [expr {$capacitors_dim(pin_w) / 2.0}]
    set pin_x(ca)  [expr {$width / 2.0 - $capacitors_dim(pin_off)}]
    set pin_x(vss) [expr {$width / 2.0}]
    set pin_x(cb)  [expr {$width / 2.0 + $capacitors_dim(pin_off)}]

    foreach n {ca cb} {
        set px $pin_x($n)
        set by [expr {$m + $capacitors_dim(bus_${n}_y)}]
        draw::rect m3 [expr {$px - $hw}] $by [expr {$px + $hw}] $top
        draw::rect via3 [expr {$px - 0.6}] [expr {$by + 1.4}] [expr {$px + 0.6}] [expr {$by + 2.6}]
    }
    draw::rect m3 [expr {$pin_x(vss) - $hw}] $height [expr {$pin_x(vss) + $hw}] $top

    set index 1
    foreach n {ca cb vss} {
        set px $pin_x($n)
        draw::pin $n $index metal3 [expr {$px - $hw}] [expr {$top - 2 * $hw}] [expr {$px + $hw}] $top n
        incr index
        set pins(capacitors,$n) [list $px [expr {$top - $hw}] metal3]
    }

    set size(capacitors) [list $width $top]
    draw::outline $width $top
}

capacitors_assign
capacitors_units
capacitors_plates
capacitors_pins
