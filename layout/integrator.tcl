# ----------------------------------------------------------------------------
# integrator.tcl    integrator layout from the kit's device generators
# ----------------------------------------------------------------------------

# Devices sit in rows. Each row has a channel of metal3 tracks above it, one
# track a net, and every terminal reaches its track by a metal2 stub straight
# up. The tracks end on metal2 trunks in the spine on the left, and the trunks
# of the ports run up to the pins on the top edge.

namespace eval integrator {
    variable frame  1000.0
    variable taps   {}
    variable spans

    # spine, port trunks 2 um apart so that their pins are too
    variable ports    {vss vdd pb pc nb nc va vb ref cap out}
    variable internal {mirror ecap eref x_s x_r g2_s g2_r t_s t_r d5_s d5_r \
                       pu1_s pu2_s pu1_r pu2_r}
    variable trunk
    array set trunk {}
    set i 0
    foreach net $ports {
        set trunk($net) [expr {1.0 + 2.0 * $i}]
        incr i
    }
    set i 0
    foreach net $internal {
        if {$i < 10} {
            set trunk($net) [expr {2.0 + 2.0 * $i}]
        } else {
            set trunk($net) [expr {12.0 + 1.0 * $i}]
        }
        incr i
    }
    variable left 29.0
}

# ----------------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------------

proc integrator::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# All drawing happens 1 mm above the final place, because the generators
# draw at the origin. The whole cell moves down at the end.
proc integrator::rect {layer x1 y1 x2 y2} {
    variable frame
    set y1 [expr {$y1 + $frame}]
    set y2 [expr {$y2 + $frame}]
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc integrator::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

proc integrator::mcon {x y} {
    square locali $x $y 0.33
    square metal1 $x $y 0.29
    square viali  $x $y 0.17
}

proc integrator::via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1   $x $y 0.26
}

proc integrator::via2 {x y} {
    rect   metal2 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    square metal3 $x $y 0.4
    square via2   $x $y 0.28
}

proc integrator::via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.5
    square via3   $x $y 0.32
}

proc integrator::tap {net x y} {
    variable taps
    lappend taps [list $net $x $y]
}

# Moves the selection by (dx, dy) microns.
proc integrator::shift {dx dy} {
    if {$dx >= 0} {move e [snap $dx]um} else {move w [snap [expr {-$dx}]]um}
    if {$dy >= 0} {move n [snap $dy]um} else {move s [snap [expr {-$dy}]]um}
}

# Draws one device from its generator at the origin and moves its centre to
# (x, y), turned a quarter clockwise if asked.
proc integrator::device {type params x y {turned 0}} {
    variable frame
    set merged [dict merge [sky130::${type}_defaults] $params]
    sky130::${type}_draw $merged
    box -40um -40um 40um 40um
    select area
    set cx 0.0
    set cy 0.0
    if {$turned} {
        clockwise 90
        lassign [select bbox] x1 y1 x2 y2
        box 0 0 1um 1um
        set scale [lindex [box values] 2]
        set cx [expr {($x1 + $x2) / 2.0 / $scale}]
        set cy [expr {($y1 + $y2) / 2.0 / $scale}]
    }
    shift [expr {$x - $cx}] [expr {$y + $frame - $cy}]
    select clear
}

# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------

# Half width and half height of a device's guard ring, measured to the
# ring's centre line, and the offset of its gate contact strip
proc integrator::ring_extent {type w l turned} {
    if {$type eq "nfet_01v8"} {
        set across [expr {$w / 2.0 + 0.785}]
        set gate   [expr {$w / 2.0 + 0.275}]
    } else {
        set across [expr {$w / 2.0 + 0.83}]
        set gate   [expr {$w / 2.0 + 0.32}]
    }
    set along [expr {$l / 2.0 + 0.715}]
    if {$turned} {
        return [list $across $along $gate]
    }
    return [list $along $across $gate]
}

# Each item is {type w l s g d turned}. A turned device has its gate
# across the row. Neighbouring guard rings share their bar, and the row's
# ring is tied to its rail at the left end.
proc integrator::mos_row {items bottom} {
    variable left

    set reach 0.0
    foreach item $items {
        lassign $item type w l source gate drain turned
        lassign [ring_extent $type $w $l [expr {$turned eq "turned"}]] hx hy
        set reach [expr {max($reach, $hy + 0.35)}]
    }
    set yc [expr {$bottom + $reach}]

    set x $left
    foreach item $items {
        lassign $item type w l source gate drain turned
        set turned [expr {$turned eq "turned"}]
        lassign [ring_extent $type $w $l $turned] hx hy offset
        set xc [expr {$x + $hx}]
        device sky130_fd_pr__$type [list w $w l $l nf 1 guard 1] $xc $yc $turned

        set edge [expr {$l / 2.0 + 0.145}]
        if {$turned} {
            set taps [list $source [expr {$xc - $w / 4.0}] [expr {$yc + $edge}] \
                           $drain  [expr {$xc + $w / 4.0}] [expr {$yc - $edge}] \
                           $gate   [expr {$xc + $offset}]  $yc]
        } else {
            set taps [list $source [expr {$xc - $edge}] $yc \
                           $drain  [expr {$xc + $edge}] $yc \
                           $gate   $xc [expr {$yc + $offset}]]
        }
        foreach {net xtap ytap} $taps {
            via1 $xtap $ytap
            tap $net $xtap $ytap
        }
        set x [expr {$xc + $hx}]
    }

    # ring tie
    if {[lindex $items 0 0] eq "nfet_01v8"} {
        set rail vss
    } else {
        set rail vdd
    }
    rect locali [expr {$left - 1.0}] [expr {$yc - 0.17}] $left [expr {$yc + 0.17}]
    mcon [expr {$left - 0.8}] $yc
    rect metal1 [expr {$left - 2.0}] [expr {$yc - 0.16}] [expr {$left - 0.6}] [expr {$yc + 0.16}]
    via1 [expr {$left - 1.7}] $yc
    tap $rail [expr {$left - 1.7}] $yc

    return [list [expr {$yc + $reach}] $x]
}

# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------

# Routes the taps of the row below to one metal3 track a net and returns the
# top of the channel.
proc integrator::channel {bottom} {
    variable taps
    variable trunk
    variable spans

    set nets [lsort -unique [lmap item $taps {lindex $item 0}]]
    set y [expr {$bottom + 1.0}]
    foreach net $nets {
        set xmin $trunk($net)
        set xmax $trunk($net)
        foreach item $taps {
            lassign $item name x ytap
            if {$name ne $net} continue
            rect metal2 [expr {$x - 0.16}] $ytap [expr {$x + 0.16}] [expr {$y + 0.2}]
            via2 $x $y
            set xmin [expr {min($xmin, $x)}]
            set xmax [expr {max($xmax, $x)}]
        }
        rect metal3 [expr {$xmin - 0.3}] [expr {$y - 0.2}] [expr {$xmax + 0.3}] [expr {$y + 0.2}]
        via2 $trunk($net) $y
        lappend spans($net) $y
        set y [expr {$y + 0.8}]
    }
    set taps {}
    return [expr {$y + 0.6}]
}

# ----------------------------------------------------------------------------
# Degeneration and follower capacitors
# ----------------------------------------------------------------------------

# The snake's two ends sit at its bottom. Each end is brought out on local
# interconnect below its contact, where no bend is near.
proc integrator::degeneration {xc yc} {
    set segment 53.22
    set count   20
    device sky130_fd_pr__res_xhigh_po_0p35 \
        [list w 0.35 l $segment nx $count snake 1 guard 0] $xc $yc
    set yb   [expr {$yc - $segment / 2.0 - 1.34}]
    set half [expr {($count - 1) * 0.83 / 2.0}]
    foreach {net side} {ecap -1 eref 1} {
        set x [expr {$xc + $side * $half}]
        rect locali [expr {$x - 0.175}] [expr {$yb - 0.75}] [expr {$x + 0.175}] [expr {$yb + 0.3}]
        square viali $x [expr {$yb - 0.45}] 0.17
        rect metal1 [expr {$x - 0.16}] [expr {$yb - 1.6}] [expr {$x + 0.16}] [expr {$yb - 0.3}]
        via1 $x [expr {$yb - 1.25}]
        tap $net $x [expr {$yb - 1.25}]
    }
}

# Top plate on metal4 over the plate, bottom plate on metal3 around it.
# Both come out above the capacitor to a metal2 tap, reach to the left and
# right of the centre. The top plate's via stack sits 1.45 um above the
# plate, clear of the capacitor's own metal3 spacing rules.
proc integrator::follower_cap {top xc yc reach} {
    device sky130_fd_pr__cap_mim_m3_1 {w 22 l 22} $xc $yc

    set xt [expr {$xc - $reach}]
    rect metal4 [expr {$xt - 0.3}] [expr {$yc + 10.0}] [expr {$xt + 0.3}] [expr {$yc + 13.2}]
    via3 $xt [expr {$yc + 12.9}]
    rect metal3 [expr {$xt - 0.25}] [expr {$yc + 12.65}] [expr {$xt + 0.25}] [expr {$yc + 13.85}]
    via2 $xt [expr {$yc + 13.55}]
    tap $top $xt [expr {$yc + 13.55}]

    set xb [expr {$xc + $reach}]
    rect metal3 [expr {$xb - 0.25}] [expr {$yc + 11.0}] [expr {$xb + 0.25}] [expr {$yc + 12.3}]
    via2 $xb [expr {$yc + 11.95}]
    tap vss $xb [expr {$yc + 11.95}]
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

proc integrator::draw {} {
    variable frame
    variable left
    variable ports
    variable internal
    variable trunk
    variable taps
    variable spans

    set frame 1000.0
    set taps  {}
    array unset spans

    # A cell of this name read from an earlier run is emptied first.
    load integrator
    box -1000um -1000um 3000um 3000um
    select area
    delete
    select clear

    set rows {}

    # M1 fingers, ABBA with dummies
    lappend rows {
        {nfet_01v8 2 2 vss vss vss}   {nfet_01v8 2 2 ecap cap x_s}   {nfet_01v8 2 2 eref ref x_r}
        {nfet_01v8 2 2 eref ref x_r}  {nfet_01v8 2 2 ecap cap x_s}   {nfet_01v8 2 2 vss vss vss}
    }

    # M4 and M5 fingers of both halves, common-centroid quad over two rows
    lappend rows {
        {nfet_01v8 5 4 vss vss vss}   {nfet_01v8 5 4 t_s va ecap}    {nfet_01v8 5 4 t_s vb d5_s}
        {nfet_01v8 5 4 t_r vb d5_r}   {nfet_01v8 5 4 t_r va eref}    {nfet_01v8 5 4 vss vss vss}
    }
    lappend rows {
        {nfet_01v8 5 4 vss vss vss}   {nfet_01v8 5 4 t_r va eref}    {nfet_01v8 5 4 t_r vb d5_r}
        {nfet_01v8 5 4 t_s vb d5_s}   {nfet_01v8 5 4 t_s va ecap}    {nfet_01v8 5 4 vss vss vss}
    }

    # level shifters, shunts and M5 cascodes
    lappend rows {
        {nfet_01v8 10 4 g2_s x_s vdd} {nfet_01v8 10 4 g2_r x_r vdd}  {nfet_01v8 10 4 vss g2_s t_s}
        {nfet_01v8 10 4 vss g2_r t_r} {nfet_01v8 4 2 d5_s ref out}   {nfet_01v8 4 2 d5_r ref mirror}
    }

    # level shifter bias units
    lappend rows {
        {nfet_01v8 2 20 vss nb g2_s}  {nfet_01v8 2 20 vss nb g2_r}
    }

    # follower bias units
    lappend rows {
        {pfet_01v8 1 20 vdd pb pu1_s} {pfet_01v8 1 20 vdd pb pu2_s}
    }
    lappend rows {
        {pfet_01v8 1 20 vdd pb pu1_r} {pfet_01v8 1 20 vdd pb pu2_r}
    }

    # bias cascodes and E clamps
    lappend rows {
        {pfet_01v8 1 2 pu1_s pc x_s}  {pfet_01v8 1 2 pu2_s pc x_s}   {pfet_01v8 1 2 pu1_r pc x_r}
        {pfet_01v8 1 2 pu2_r pc x_r}  {pfet_01v8 0.42 1 ecap vdd vdd} {pfet_01v8 0.42 1 eref vdd vdd}
    }

    # output mirror, ABBA with dummies
    lappend rows {
        {pfet_01v8_lvt 5 10 vdd vdd vdd turned}       {pfet_01v8_lvt 5 10 vdd mirror mirror turned}
        {pfet_01v8_lvt 5 10 vdd mirror out turned}    {pfet_01v8_lvt 5 10 vdd mirror out turned}
        {pfet_01v8_lvt 5 10 vdd mirror mirror turned} {pfet_01v8_lvt 5 10 vdd vdd vdd turned}
    }

    # Degeneration and capacitors. The capacitors are stacked beside the snake,
    # and the stubs of the lower one pass under the upper one.
    set width [expr {$left + 43.0}]
    degeneration [expr {$left + 8.5}] 32.0
    follower_cap x_s [expr {$left + 31.0}] 12.5 5.0
    follower_cap x_r [expr {$left + 31.0}] 39.1 8.0
    set top [channel 63.0]

    # transistor rows
    foreach items $rows {
        lassign [mos_row $items [expr {$top + 0.6}]] rowtop right
        set width [expr {max($width, $right)}]
        set top [channel $rowtop]
    }

    # trunks and pins
    set height [snap [expr {$top + 1.0}]]
    set width  [snap [expr {$width + 1.0}]]

    foreach net [concat $ports $internal] {
        set x $trunk($net)
        if {[lsearch $ports $net] >= 0} {
            set ytop $height
        } elseif {[info exists spans($net)]} {
            set ytop [expr {[tcl::mathfunc::max {*}$spans($net)] + 0.2}]
        } else {
            continue
        }
        if {[info exists spans($net)]} {
            set ybottom [expr {[tcl::mathfunc::min {*}$spans($net)] - 0.2}]
        } else {
            set ybottom [expr {$height - 1.0}]
        }
        rect metal2 [expr {$x - 0.2}] $ybottom [expr {$x + 0.2}] $ytop
    }

    # back to the final place
    box -50um [expr {$frame - 50.0}]um 1000um [expr {$frame + 1000.0}]um
    select area
    move s [snap $frame]um
    select clear
    set frame 0.0

    set index 1
    foreach net $ports {
        set x $trunk($net)
        rect metal2 [expr {$x - 0.5}] [expr {$height - 1.0}] \
            [expr {$x + 0.5}] $height
        label $net c metal2
        port make $index
        set ::pins(integrator,$net) [list $x [expr {$height - 0.5}] metal2]
        incr index
    }
    set ::size(integrator) [list $width $height]

    box 0 0 $width\um $height\um
    property FIXED_BBOX [box values]
    select clear
    box 0 0 0 0
}

integrator::draw
