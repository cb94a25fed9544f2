# ----------------------------------------------------------------------------
# highpass.tcl    filter macro, ring, pins and every block
# ----------------------------------------------------------------------------

set layout_here [file dirname [info script]]
source [file join $layout_here draw.tcl]
foreach block {core input_mirror output_mirror bias_tree} {
    source [file join $layout_here $block.tcl]
}

namespace eval top {

    # ring, outer vss and inner vdd, with the space inside it
    variable ring_w    5.0
    variable ring_gap  2.0
    variable clearance 4.0

    # top channel of metal3 tracks between the core and the periphery
    variable pitch     2.0
    variable track_w   1.0
    variable band      3.0
    variable row_gap   3.0
    variable drop_w    0.6
    variable drop_step 3.0

    # Tracks from the bottom up. The signal lines ca, cb, iin and iout lie
    # between vss lines, nb and itune on either side of the upper one, and
    # vdd lies at the top beside the PMOS gate lines, which follow it.
    variable tracks {vss ca cb iin iout nb vss2 itune nc pcl pbd pc pb vdd}

    # blocks of the periphery row from the left, and the corridors beside
    # it that bring the pins down to the channel
    variable row {input_mirror output_mirror bias_tree}
    variable left_corridor  {iin iout}
    variable right_corridor {itune nb}
    variable corridor_pitch 3.0

    # nets that leave the core through the top channel
    variable core_nets {ca cb nb pb pc itune}

    # pins on the top edge
    variable pin_w    2.0
    variable signal_w 1.0
    variable ports {vdd vss iin iout iref itune}

    variable track_y
    variable span
    array set track_y {}
    array set span {}
}

proc top::extend {net x} {
    variable span
    if {[info exists span($net)]} {
        lassign $span($net) low high
        set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($net) [list $x $x]
    }
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

proc top::place {} {
    variable ring_w
    variable ring_gap
    variable clearance
    variable pitch
    variable band
    variable row_gap
    variable tracks
    variable row
    variable left_corridor
    variable right_corridor
    variable corridor_pitch
    variable track_y
    variable place
    variable frame
    global size core_width core_track_y

    # core bounding box in its own coordinates
    load core -silent
    select top cell
    box 0 0 1um 1um
    set scale [lindex [box values] 2]
    select top cell
    lassign [select bbox] x0 y0 x1 y1
    set core_box [list [expr {$x0 / double($scale)}] [expr {$y0 / double($scale)}] \
                       [expr {$x1 / double($scale)}] [expr {$y1 / double($scale)}]]
    select clear
    lassign $core_box cx0 cy0 cx1 cy1

    set inner [expr {2 * $ring_w + $ring_gap + $clearance}]
    set left_w  [expr {[llength $left_corridor] * $corridor_pitch + 2.0}]
    set right_w [expr {[llength $right_corridor] * $corridor_pitch + 2.0}]

    set row_w $left_w
    set row_h 0.0
    foreach block $row {
        lassign $size($block) w h
        set row_w [expr {$row_w + $w + $row_gap}]
        set row_h [expr {max($row_h, $h)}]
    }
    set row_w [expr {$row_w + $right_w}]
    set inside_w [expr {max($row_w, $cx1 - $cx0)}]

    # core at the bottom, left-aligned inside the ring
    set place(core) [list [draw::snap [expr {$inner - $cx0}]] [draw::snap [expr {$inner - $cy0}]]]
    set core_top [expr {$inner + $cy1 - $cy0}]

    set y0 [expr {$core_top + $band}]
    set i 0
    foreach net $tracks {
        set track_y($net) [draw::snap [expr {$y0 + ($i + 0.5) * $pitch}]]
        incr i
    }
    set row_y [draw::snap [expr {$y0 + $i * $pitch + $band}]]

    set x [expr {$inner + $left_w}]
    foreach block $row {
        set place($block) [list [draw::snap $x] $row_y]
        set x [expr {$x + [lindex $size($block) 0] + $row_gap}]
    }

    set width  [draw::snap [expr {$inside_w + 2 * $inner}]]
    set height [draw::snap [expr {$row_y + $row_h + $inner}]]
    set frame [list $width $height $inner [expr {$x + $right_w - $row_gap}]]
    set size(highpass) [list $width $height]

    draw::fresh highpass
    foreach block [concat core $row] {
        lassign $place($block) px py
        box values 0 0 0 0
        getcell $block child 0 0 parent ${px}um ${py}um
        identify [instance $block]
        select clear
        puts "highpass: $block at $px $py"
    }
}

# instance names of the schematic's top level
proc top::instance {block} {
    return x[string map {_mirror "" bias_tree bias} $block]
}

# Inner nets that a block labels for probing are labelled again in the top
# cell with their flat names, on a patch of the block's own metal, because
# the extraction of the macro keeps the top cell's labels alone.
proc top::probes {} {
    variable place
    global probes
    foreach block [array names probes] {
        lassign $place($block) bx by
        foreach probe $probes($block) {
            lassign $probe name x y layer
            set x [expr {$bx + $x}]
            set y [expr {$by + $y}]
            draw::rect $layer [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$y + 0.2}]
            label [instance $block]_$name c $layer
        }
    }
}

# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------

# Both rings are metal4. The vss ring sits over a substrate tap joined to
# it by via stacks, which stop short of the pins that cross it below.
proc top::ring {} {
    variable ring_w
    variable ring_gap
    variable frame
    variable crossings
    lassign $frame width height

    set o $ring_w
    set i [expr {$ring_w + $ring_gap}]
    foreach {net a b} [list vss 0 $o vdd $i [expr {$i + $ring_w}]] {
        draw::rect metal4 $a $a [expr {$width - $a}] $b
        draw::rect metal4 $a [expr {$height - $b}] [expr {$width - $a}] [expr {$height - $a}]
        draw::rect metal4 $a $a $b [expr {$height - $a}]
        draw::rect metal4 [expr {$width - $b}] $a [expr {$width - $a}] [expr {$height - $a}]
    }

    # substrate tap under the vss ring
    set m 1.0
    draw::ring p $m $m [expr {$width - $m}] [expr {$height - $m}] 3.0
    set c [expr {$m + 1.5}]
    for {set x 10.0} {$x < $width - 10.0} {set x [expr {$x + 10.0}]} {
        foreach y [list $c [expr {$height - $c}]] {
            if {![top::crossed $x]} {
                draw::stack metal1 metal4 $x $y
            }
        }
    }
    for {set y 10.0} {$y < $height - 10.0} {set y [expr {$y + 10.0}]} {
        foreach x [list $c [expr {$width - $c}]] {
            draw::stack metal1 metal4 $x $y
        }
    }
}

# true where a pin's wire crosses the top edge within 3 um of x
proc top::crossed {x} {
    variable crossings
    foreach cx $crossings {
        if {abs($cx - $x) < 3.0} {return 1}
    }
    return 0
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

# Signal pins run down on metal2 under both rings into their corridor. The
# vss pin is the vss ring's metal4 at the edge; vdd leaves the inner ring
# on metal3 under the vss ring.
proc top::pins {} {
    variable ring_w
    variable ring_gap
    variable clearance
    variable pin_w
    variable signal_w
    variable ports
    variable frame
    variable crossings
    variable left_corridor
    variable right_corridor
    variable corridor_pitch
    variable corridor_x
    lassign $frame width height inner row_end

    set x [expr {$inner + 1.0}]
    foreach net $left_corridor {
        set corridor_x($net) [draw::snap $x]
        set x [expr {$x + $corridor_pitch}]
    }
    set x [expr {$row_end - 1.0}]
    foreach net [lreverse $right_corridor] {
        set corridor_x($net) [draw::snap $x]
        set x [expr {$x - $corridor_pitch}]
    }

    set crossings {}
    set h [expr {$pin_w / 2.0}]
    set vdd_x [draw::snap [expr {$width / 2.0 - 4.0}]]
    set vss_x [draw::snap [expr {$width / 2.0 + 4.0}]]
    set index 1
    foreach port $ports {
        switch -- $port {
            vss {
                draw::pin vss $index metal4 [expr {$vss_x - $h}] [expr {$height - $ring_w}] \
                    [expr {$vss_x + $h}] $height n
            }
            vdd {
                set ring_y [expr {$height - $ring_w - $ring_gap - $ring_w / 2.0}]
                draw::rect metal3 [expr {$vdd_x - $h}] $ring_y [expr {$vdd_x + $h}] $height
                draw::via via3 $vdd_x $ring_y
                draw::pin vdd $index metal3 [expr {$vdd_x - $h}] [expr {$height - $pin_w}] \
                    [expr {$vdd_x + $h}] $height n
                lappend crossings $vdd_x
            }
            default {
                set net [expr {$port eq "iref" ? "nb" : $port}]
                set px $corridor_x($net)
                set hs [expr {$signal_w / 2.0}]
                draw::pin $port $index metal2 [expr {$px - $hs}] [expr {$height - $pin_w}] \
                    [expr {$px + $hs}] $height n
                lappend crossings $px
            }
        }
        incr index
    }
}

# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

# Each block's pins drop on metal2 to their track, and so do the corridors
# from the pins on the top edge.
proc top::channel {} {
    variable tracks
    variable track_y
    variable track_w
    variable row
    variable place
    variable corridor_x
    variable frame
    variable span
    global pins size
    lassign $frame width height inner row_end

    foreach block $row {
        lassign $place($block) bx by
        foreach key [array names pins $block,*] {
            set port [lindex [split $key ,] 1]
            if {$port eq "s"} continue
            lassign $pins($key) px py
            set x [expr {$bx + $px}]
            set net [expr {$port eq "vss" ? "vss2" : $port}]
            set ty $track_y($net)
            draw::rect metal2 [expr {$x - 0.2}] $ty [expr {$x + 0.2}] [expr {$by + 0.5}]
            draw::via via2 $x $ty
            extend $net $x
        }
    }

    foreach net [array names corridor_x] {
        set x $corridor_x($net)
        set ty $track_y($net)
        draw::rect metal2 [expr {$x - 0.3}] $ty [expr {$x + 0.3}] $height
        draw::via via2 $x $ty
        extend $net $x
    }

    # supplies run out to their rings on both sides
    set vss_x [expr {5.0 / 2.0}]
    set vdd_x [expr {5.0 + 2.0 + 5.0 / 2.0}]
    foreach {net x} [list vss $vss_x vss2 $vss_x vdd $vdd_x] {
        extend $net $x
        extend $net [expr {$width - $x}]
        draw::via via3 $x $track_y($net)
        draw::via via3 [expr {$width - $x}] $track_y($net)
    }
}

# ----------------------------------------------------------------------------
# Drops to the core
# ----------------------------------------------------------------------------

# The nets that the core shares with the periphery drop on metal4 from the
# top channel to the core's own channel, left of the tuning block.
proc top::drops {} {
    variable core_nets
    variable track_y
    variable place
    variable drop_w
    variable drop_step
    variable drop_x
    global core_track_y core_width core_place size
    lassign $place(core) ox oy
    lassign $core_place(xtune) tune_x
    set x [expr {$ox + $tune_x - 4.0 - [llength $core_nets] * $drop_step}]
    foreach net $core_nets {
        set top_y $track_y($net)
        set core_y [expr {$oy + $core_track_y($net)}]
        draw::via via3 $x $top_y
        draw::via via3 $x $core_y
        draw::rect metal4 [expr {$x - $drop_w / 2.0}] $core_y [expr {$x + $drop_w / 2.0}] $top_y
        extend $net $x
        set drop_x($net) $x
        set x [expr {$x + $drop_step}]
    }
}

# ----------------------------------------------------------------------------
# Summing node
# ----------------------------------------------------------------------------

# S joins the two mirrors' pins beside each other under the row, then runs
# on metal5 to the left end of the core's S track. A metal4 shield on vdd
# lies under the whole path, over both channels and the bare substrate
# between them, because S follows vdd and must carry little capacitance to
# vss.
proc top::summing {} {
    variable place
    variable track_y
    variable tracks
    variable pitch
    variable band
    global pins core_track_y core_width
    lassign $place(input_mirror) ix iy
    lassign $place(output_mirror) mx my
    lassign $place(core) ox oy
    lassign $pins(input_mirror,s) ipx
    lassign $pins(output_mirror,s) mpx
    set x1 [expr {$ix + $ipx}]
    set x2 [expr {$mx + $mpx}]
    set y [expr {$iy - 0.8}]

    draw::rect metal2 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x1 + 0.2}] [expr {$iy + 0.5}]
    draw::rect metal2 [expr {$x2 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$my + 0.5}]
    draw::rect metal2 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]

    # metal5 path: down at the join, left along the band, down to S
    set xj [draw::snap [expr {($x1 + $x2) / 2.0}]]
    set xs [draw::snap [expr {$ox + [lindex $core_width 0] + 6.0}]]
    set ys [expr {$oy + $core_track_y(s)}]
    set channel_bottom [expr {$track_y([lindex $tracks 0]) - $pitch}]
    set yb [draw::snap [expr {$channel_bottom - $band / 2.0}]]
    draw::stack metal2 metal5 $xj $y
    draw::wire metal5 1.6 $xj $y $xj $yb
    draw::wire metal5 1.6 $xs $yb $xj $yb
    draw::rect metal5 [expr {$xs - 0.8}] [expr {$yb - 0.8}] [expr {$xj + 0.8}] [expr {$yb + 0.8}]
    draw::wire metal5 1.6 $xs $ys $xs $yb
    draw::stack metal3 metal5 $xs $ys

    # shield on vdd under the whole metal5 path
    set top_channel_top [expr {$track_y([lindex $tracks end]) + $pitch}]
    set h 4.0
    draw::rect metal4 [expr {$xj - $h}] [expr {$yb - $h}] [expr {$xj + $h}] $top_channel_top
    draw::rect metal4 [expr {$xs - $h}] [expr {$yb - $h}] [expr {$xj + $h}] [expr {$yb + $h}]
    draw::rect metal4 [expr {$xs - $h}] [expr {$ys + 1.5}] [expr {$xs + $h}] [expr {$yb + $h}]
    draw::via via3 $xj $track_y(vdd)
    draw::via via3 $xs [expr {$oy + $core_track_y(vdd)}]
}

# ----------------------------------------------------------------------------
# Tracks, supplies of the core and boundary
# ----------------------------------------------------------------------------

proc top::tracks {} {
    variable span
    variable track_y
    variable track_w
    foreach net [array names span] {
        lassign $span($net) low high
        set h [expr {$track_w / 2.0}]
        draw::rect metal3 [expr {$low - 0.5}] [expr {$track_y($net) - $h}] \
            [expr {$high + 0.5}] [expr {$track_y($net) + $h}]
    }
}

# the core's vdd and vss tracks run out on metal3 to their rings
proc top::core_supplies {} {
    variable place
    variable frame
    global core_track_y core_width
    lassign $frame width height
    lassign $place(core) ox oy
    lassign $core_width left right
    foreach {net x} [list vss 2.5 vdd 9.5] {
        set y [expr {$oy + $core_track_y($net)}]
        draw::rect metal3 $x [expr {$y - 0.5}] [expr {$ox + $left + 0.5}] [expr {$y + 0.5}]
        draw::rect metal3 [expr {$ox + $right - 0.5}] [expr {$y - 0.5}] [expr {$width - $x}] [expr {$y + 0.5}]
        draw::via via3 $x $y
        draw::via via3 [expr {$width - $x}] $y
    }
}

# ----------------------------------------------------------------------------
# Macro
# ----------------------------------------------------------------------------

top::place
top::pins
top::ring
top::channel
top::drops
top::summing
top::tracks
top::core_supplies
top::probes

lassign $size(highpass) width height
draw::outline $width $height
puts [format "highpass: %.2f um by %.2f um, %.4f mm2" $width $height [expr {$width * $height * 1e-6}]]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# One gds write a session: a second one leaves out the resistor implant of
# cells that the first wrote, so the core's GDS is cut out of this one.
writeall force
load highpass
gds write highpass
lef write highpass -hide
quit -noprompt
