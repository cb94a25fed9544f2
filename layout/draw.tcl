# ----------------------------------------------------------------------------
# draw.tcl    grid, contacts, wires and generators for every block
# ----------------------------------------------------------------------------

namespace eval draw {

    # microns in the cell being edited, on the kit's 5 nm grid
    variable grid 0.005

    # via pads, cut and the metal on each side of it, one rule set
    variable pad
    array set pad {
        mcon,cut    0.17   mcon,lower   0.33   mcon,upper   0.29
        via1,cut    0.26   via1,lower   0.36   via1,upper   0.36
        via2,cut    0.28   via2,lower   0.40   via2,upper   0.40
        via3,cut    0.32   via3,lower   0.50   via3,upper   0.50
        via4,cut    1.18   via4,lower   1.60   via4,upper   1.60
    }
    variable below
    array set below {mcon locali via1 metal1 via2 metal2 via3 metal3 via4 metal4}
    variable above
    array set above {mcon metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5}
    variable cut_layer
    array set cut_layer {mcon viali via1 via1 via2 via2 via3 via3 via4 via4}

    # row and channel state of the block being drawn
    variable taps  {}
    variable trunk
    variable spans
    array set trunk {}
    array set spans {}
}

# ----------------------------------------------------------------------------
# Grid and shapes
# ----------------------------------------------------------------------------

proc draw::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc draw::rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc draw::square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# horizontal or vertical wire of width w between two points
proc draw::wire {layer w x1 y1 x2 y2} {
    set half [expr {$w / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } elseif {$y1 == $y2} {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    } else {
        error "draw: wire from ($x1, $y1) to ($x2, $y2) is not straight"
    }
}

# empties a cell, or makes it, and opens it for editing
proc draw::fresh {name} {
    if {[lsearch [cellname list allcells] $name] < 0} {
        cellname create $name
    }
    load $name -silent
    box values -5000um -5000um 5000um 5000um
    select area
    delete
    erase labels
    select clear
}

# ----------------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------------

# One contact at (x, y): mcon, via1, via2, via3 or via4
proc draw::via {kind x y} {
    variable pad
    variable below
    variable above
    variable cut_layer
    square $below($kind) $x $y $pad($kind,lower)
    square $above($kind) $x $y $pad($kind,upper)
    square $cut_layer($kind) $x $y $pad($kind,cut)
}

# a stack of contacts at (x, y) from one layer to another
proc draw::stack {from to x y} {
    set order {locali metal1 metal2 metal3 metal4 metal5}
    set kinds {mcon via1 via2 via3 via4}
    set i [lsearch $order $from]
    set j [lsearch $order $to]
    if {$i < 0 || $j < 0} {
        error "draw: no stack from $from to $to"
    }
    for {set k [expr {min($i, $j)}]} {$k < max($i, $j)} {incr k} {
        via [lindex $kinds $k] $x $y
    }
}

# ----------------------------------------------------------------------------
# Generators
# ----------------------------------------------------------------------------

# The kit's generators draw at the origin of the edit cell whatever the box,
# so each device is drawn into a scratch cell, placed in the cell with its
# origin at (x, y), or its centre when asked, and flattened there. The
# orientation is Magic's (0, 90, 180, 270, 0h, 90h ...).
proc draw::device {cell generator parameters x y {orientation 0} {anchor origin}} {
    fresh draw_scratch
    set merged [dict merge [sky130::${generator}_defaults] $parameters]
    sky130::${generator}_draw $merged

    load $cell -silent
    box values 0 0 0 0
    getcell draw_scratch $orientation child 0 0 parent 0 0
    set instance [lindex [cellname list childinst $cell] end]
    select cell $instance
    set dx $x
    set dy $y
    if {$anchor eq "centre"} {
        box 0 0 1um 1um
        set scale [lindex [box values] 2]
        lassign [select bbox] x1 y1 x2 y2
        set dx [expr {$x - ($x1 + $x2) / 2.0 / $scale}]
        set dy [expr {$y - ($y1 + $y2) / 2.0 / $scale}]
    }
    if {$dx >= 0} {move e [snap $dx]um} else {move w [snap [expr {-$dx}]]um}
    if {$dy >= 0} {move n [snap $dy]um} else {move s [snap [expr {-$dy}]]um}
    select clear
    flatten -doinplace $instance
    cellname delete draw_scratch
    load $cell -silent
}

# ----------------------------------------------------------------------------
# Substrate and well taps
# ----------------------------------------------------------------------------

# Tap stripe with its contacts on local interconnect and metal1: p to the
# substrate (vss), n in a well (vdd).
proc draw::tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diff psubdiff
        set cont psubdiffcont
    } else {
        set diff nsubdiff
        set cont nsubdiffcont
    }
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    set across [expr {min($xb - $xa, $yb - $ya)}]
    if {$across < 0.41} {
        error "draw: tap stripe $across um across is narrower than 0.41 um"
    }
    set side [expr {($across - 0.17) / 2.0}]
    if {$xb - $xa <= $yb - $ya} {
        set mx $side
        set my [expr {max($side, 0.2)}]
    } else {
        set mx [expr {max($side, 0.2)}]
        set my $side
    }
    rect $diff $xa $ya $xb $yb
    rect $cont [expr {$xa + 0.12}] [expr {$ya + 0.12}] [expr {$xb - 0.12}] [expr {$yb - 0.12}]
    rect locali $xa $ya $xb $yb
    rect mcon [expr {$xa + $mx}] [expr {$ya + $my}] [expr {$xb - $mx}] [expr {$yb - $my}]
    rect metal1 $xa $ya $xb $yb
}

# Tap ring of stripe width w whose outer edge is the rectangle given
proc draw::ring {kind x1 y1 x2 y2 {w 0.42}} {
    tap $kind $x1 $y1 $x2 [expr {$y1 + $w}]
    tap $kind $x1 [expr {$y2 - $w}] $x2 $y2
    tap $kind $x1 [expr {$y1 + $w}] [expr {$x1 + $w}] [expr {$y2 - $w}]
    tap $kind [expr {$x2 - $w}] [expr {$y1 + $w}] $x2 [expr {$y2 - $w}]
}

# ----------------------------------------------------------------------------
# Ports and outline
# ----------------------------------------------------------------------------

# a port on a drawn rectangle, labelled and numbered
proc draw::pin {net index layer x1 y1 x2 y2 {side c}} {
    rect $layer $x1 $y1 $x2 $y2
    label $net $side $layer
    port make $index
}

# a fixed bounding box, from the origin to (w, h) or between two corners
proc draw::outline {x1 y1 {x2 ""} {y2 ""}} {
    if {$x2 eq ""} {
        set x2 $x1
        set y2 $y1
        set x1 0
        set y1 0
    }
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    property FIXED_BBOX [box values]
    select clear
    box values 0 0 0 0
}

# ----------------------------------------------------------------------------
# Device rows and channels
# ----------------------------------------------------------------------------

# A block built of rows keeps the terminals of the row just drawn as taps
# {net x y} on metal2. A channel above the row joins each net's taps on one
# metal3 track, and every track reaches a metal2 trunk at a fixed x.

proc draw::reset {trunks} {
    variable taps
    variable trunk
    variable spans
    set taps {}
    array unset trunk
    array unset spans
    array set trunk $trunks
}

proc draw::keep {net x y} {
    variable taps
    lappend taps [list $net $x $y]
}

# Half width and half height of a MOS guard ring to its centre line, and
# the offset of the gate contact strip, for nf = 1 with guard 1
proc draw::ring_extent {type w l turned} {
    if {[string match nfet* $type]} {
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

# Each item is {type w l source gate drain ?turned?}. A turned device has
# its gate across the row. Neighbouring guard rings share their bar, and
# the row's ring is tied to its rail (vss for NMOS, vdd for PMOS) at x
# left. Returns the top of the row and its right end.
proc draw::mos_row {cell items left bottom} {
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
        device $cell sky130_fd_pr__$type [list w $w l $l nf 1 guard 1] $xc $yc \
            [expr {$turned ? 90 : 0}] [expr {$turned ? "centre" : "origin"}]

        set edge [expr {$l / 2.0 + 0.145}]
        if {$turned} {
            set terminals [list $source [expr {$xc - $w / 4.0}] [expr {$yc + $edge}] \
                                $drain  [expr {$xc + $w / 4.0}] [expr {$yc - $edge}] \
                                $gate   [expr {$xc + $offset}]  $yc]
        } else {
            set terminals [list $source [expr {$xc - $edge}] $yc \
                                $drain  [expr {$xc + $edge}] $yc \
                                $gate   $xc [expr {$yc + $offset}]]
        }
        foreach {net xt yt} $terminals {
            via via1 $xt $yt
            keep $net $xt $yt
        }
        set x [expr {$xc + $hx}]
    }

    # ring tie
    set rail [expr {[string match nfet* [lindex $items 0 0]] ? "vss" : "vdd"}]
    rect locali [expr {$left - 1.0}] [expr {$yc - 0.17}] $left [expr {$yc + 0.17}]
    via mcon [expr {$left - 0.8}] $yc
    rect metal1 [expr {$left - 2.0}] [expr {$yc - 0.16}] [expr {$left - 0.6}] [expr {$yc + 0.16}]
    via via1 [expr {$left - 1.7}] $yc
    keep $rail [expr {$left - 1.7}] $yc

    return [list [expr {$yc + $reach}] $x]
}

# Routes the taps kept so far to one metal3 track a net, from the bottom
# up in the order given (or by name), and returns the top of the channel.
proc draw::channel {bottom {order {}}} {
    variable taps
    variable trunk
    variable spans

    set nets [lsort -unique [lmap item $taps {lindex $item 0}]]
    if {[llength $order]} {
        set sorted {}
        foreach net $order {
            if {$net in $nets} {lappend sorted $net}
        }
        foreach net $nets {
            if {$net ni $sorted} {lappend sorted $net}
        }
        set nets $sorted
    }
    set y [expr {$bottom + 1.0}]
    foreach net $nets {
        if {![info exists trunk($net)]} {
            error "draw: no trunk for $net"
        }
        track $net $y
        set y [expr {$y + 0.8}]
    }
    set taps {}
    return [expr {$y + 0.6}]
}

# One metal3 track at y for a net with a trunk: stubs up from the net's
# taps, the track from the trunk to the farthest tap, and the trunk's via.
proc draw::track {net y} {
    variable taps
    variable trunk
    variable spans
    set xmin $trunk($net)
    set xmax $trunk($net)
    foreach item $taps {
        lassign $item name x ytap
        if {$name ne $net} continue
        rect metal2 [expr {$x - 0.16}] $ytap [expr {$x + 0.16}] [expr {$y + 0.2}]
        via via2 $x $y
        set xmin [expr {min($xmin, $x)}]
        set xmax [expr {max($xmax, $x)}]
    }
    rect metal3 [expr {$xmin - 0.3}] [expr {$y - 0.2}] [expr {$xmax + 0.3}] [expr {$y + 0.2}]
    via via2 $trunk($net) $y
    lappend spans($net) $y
}

# Draws the metal2 trunks. Port trunks run to the edge that carries the
# pins (top at the given height, or bottom at y = 0); inner trunks span
# their own tracks.
proc draw::trunks {ports height {edge top}} {
    variable trunk
    variable spans
    foreach net [array names trunk] {
        set x $trunk($net)
        set low  [expr {$height - 1.0}]
        set high 1.0
        if {[info exists spans($net)]} {
            set low  [expr {[tcl::mathfunc::min {*}$spans($net)] - 0.2}]
            set high [expr {[tcl::mathfunc::max {*}$spans($net)] + 0.2}]
        } elseif {$net ni $ports} {
            continue
        }
        if {$net in $ports} {
            if {$edge eq "top"} {
                set high $height
            } else {
                set low 0
            }
        }
        rect metal2 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    }
}

# Pins of the port trunks on the top or bottom edge, numbered in port
# order. Records pins(cell,net) {x y metal2} and size(cell) {w h} for the
# level above.
proc draw::edge_pins {cell ports width height {edge top}} {
    variable trunk
    set index 1
    foreach net $ports {
        set x $trunk($net)
        if {$edge eq "top"} {
            set y0 [expr {$height - 1.0}]
        } else {
            set y0 0.0
        }
        pin $net $index metal2 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] [expr {$y0 + 1.0}]
        set ::pins($cell,$net) [list $x [expr {$y0 + 0.5}] metal2]
        incr index
    }
    set ::size($cell) [list $width $height]
}

# Joins the kept taps of one net, which must share their height, by a
# metal2 wire and takes them off the channel. Suits a drain that meets the
# next device's source across their shared guard bar.
proc draw::bridge {net} {
    variable taps
    set xs {}
    set rest {}
    foreach item $taps {
        lassign $item name x y
        if {$name eq $net} {
            lappend xs $x
            set height $y
        } else {
            lappend rest $item
        }
    }
    if {[llength $xs] < 2} {
        error "draw: $net has [llength $xs] taps to bridge"
    }
    foreach item $taps {
        lassign $item name x y
        if {$name eq $net && $y != $height} {
            error "draw: taps of $net are not level"
        }
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}] [expr {$height - 0.18}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.18}] [expr {$height + 0.18}]
    set taps $rest
}

# Joins the stubs of one net at x1 and x2, from the taps at y up to the
# net's last track, into one metal2 strip. Two via2 pads on one track that
# stand closer than the metal2 spacing need it, such as the source and
# drain of a turned w = 1 PMOS dummy.
proc draw::join_stubs {net x1 x2 y} {
    variable spans
    set track [lindex $spans($net) end]
    rect metal2 [expr {min($x1, $x2) - 0.2}] $y [expr {max($x1, $x2) + 0.2}] [expr {$track + 0.2}]
}

# Like channel, but a net with no trunk is local: its track spans only its
# own taps, and local nets whose spans lie 1 um apart share a track. The
# shared tracks lie below those of the trunk nets.
proc draw::packed_channel {bottom {order {}}} {
    variable taps
    variable trunk
    variable spans

    set nets [lsort -unique [lmap item $taps {lindex $item 0}]]
    set sorted {}
    foreach net [concat $order $nets] {
        if {$net in $nets && $net ni $sorted} {lappend sorted $net}
    }
    set shared {}
    set local  {}
    foreach net $sorted {
        if {[info exists trunk($net)]} {
            lappend shared $net
            continue
        }
        set xs [lmap item $taps {
            if {[lindex $item 0] ne $net} continue
            lindex $item 1
        }]
        lappend local [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }

    # left-edge packing
    set ends {}
    set lanes {}
    foreach item [lsort -real -index 1 $local] {
        lassign $item net xmin xmax
        set lane 0
        while {$lane < [llength $ends] && $xmin - [lindex $ends $lane] < 1.0} {
            incr lane
        }
        if {$lane == [llength $ends]} {
            lappend ends $xmax
        } else {
            lset ends $lane $xmax
        }
        lappend lanes [list $net $lane $xmin $xmax]
    }

    set y [expr {$bottom + 1.0}]
    foreach item $lanes {
        lassign $item net lane xmin xmax
        set yt [expr {$y + 0.8 * $lane}]
        foreach tap $taps {
            lassign $tap name x ytap
            if {$name ne $net} continue
            rect metal2 [expr {$x - 0.16}] $ytap [expr {$x + 0.16}] [expr {$yt + 0.2}]
            via via2 $x $yt
        }
        rect metal3 [expr {$xmin - 0.3}] [expr {$yt - 0.2}] [expr {$xmax + 0.3}] [expr {$yt + 0.2}]
    }
    set y [expr {$y + 0.8 * [llength $ends]}]

    foreach net $shared {
        track $net $y
        set y [expr {$y + 0.8}]
    }
    set taps {}
    return [expr {$y + 0.6}]
}

# A periphery block's p ring from ring_bottom to 0.62 um above top, its vss
# trunk tied to the ring, its trunks, bottom pins and boundary. Returns the
# height.
proc draw::finish {cell ports width ring_bottom top} {
    variable trunk
    set ring_top [expr {$top + 0.62}]
    set height   [snap [expr {$ring_top + 0.3}]]
    ring p 0.3 $ring_bottom [expr {$width - 0.3}] $ring_top
    via via1 $trunk(vss) [expr {$ring_bottom + 0.21}]
    trunks $ports $height bottom
    edge_pins $cell $ports $width $height bottom
    outline $width $height
    puts [format "%s: %.2f um by %.2f um" $cell $width $height]
    return $height
}

# ----------------------------------------------------------------------------
# Resistors, diodes and capacitors
# ----------------------------------------------------------------------------

# One MIM capacitor of w by w centred at (x, y). The top plate leaves on
# metal4 to a via stack 1.45 um above the plate, clear of the capacitor's
# own metal3 spacing rules, and is kept as a tap of net top reach left of
# the centre. The bottom plate is kept as a vss tap reach right of it.
# Returns the top of what is drawn.
proc draw::mim {cell top w x y reach} {
    device $cell sky130_fd_pr__cap_mim_m3_1 [list w $w l $w] $x $y
    set edge [expr {$y + $w / 2.0}]

    set xt [expr {$x - $reach}]
    rect metal4 [expr {$xt - 0.3}] [expr {$edge - 1.0}] [expr {$xt + 0.3}] [expr {$edge + 2.2}]
    via via3 $xt [expr {$edge + 1.9}]
    rect metal3 [expr {$xt - 0.25}] [expr {$edge + 1.65}] [expr {$xt + 0.25}] [expr {$edge + 2.85}]
    via via2 $xt [expr {$edge + 2.55}]
    keep $top $xt [expr {$edge + 2.55}]

    set xb [expr {$x + $reach}]
    rect metal3 [expr {$xb - 0.25}] $edge [expr {$xb + 0.25}] [expr {$edge + 1.3}]
    via via2 $xb [expr {$edge + 0.95}]
    keep vss $xb [expr {$edge + 0.95}]
    return [expr {$edge + 2.85}]
}

# One xhigh_po snake of count segments of length l, centred at (x, y), with
# an even count so that both ends sit at its bottom. Each end leaves on
# local interconnect below its contact and is kept as a tap of its net, the
# left one first. Substrate tap stripes run along both long sides and are
# kept as vss taps. Returns the box of all that is drawn.
proc draw::snake {cell left_net right_net l count x y} {
    device $cell sky130_fd_pr__res_xhigh_po_0p35 \
        [list w 0.35 l $l nx $count snake 1 guard 0] $x $y
    set half   [expr {($count - 1) * 0.83 / 2.0}]
    set xa     [expr {$x - $half - 0.175}]
    set xb     [expr {$x + $half + 0.175}]
    set yb     [expr {$y - $l / 2.0 - 1.34}]
    set yt     [expr {$y + $l / 2.0 + 1.34}]
    foreach {net side} [list $left_net -1 $right_net 1] {
        set xe [expr {$x + $side * $half}]
        rect locali [expr {$xe - 0.175}] [expr {$yb - 0.75}] [expr {$xe + 0.175}] [expr {$yb + 0.3}]
        square viali $xe [expr {$yb - 0.45}] 0.17
        rect metal1 [expr {$xe - 0.16}] [expr {$yb - 1.6}] [expr {$xe + 0.16}] [expr {$yb - 0.3}]
        via via1 $xe [expr {$yb - 1.25}]
        keep $net $xe [expr {$yb - 1.25}]
    }

    # taps on the long sides, 0.5 um clear of the snake
    set gap 0.5
    set w   0.42
    if {$xb - $xa > $yt - $yb} {
        set x1 [expr {$xa + 0.9}]
        set x2 [expr {$xb - 0.9}]
        tap p $x1 [expr {$yb - $gap - $w}] $x2 [expr {$yb - $gap}]
        tap p $x1 [expr {$yt + $gap}] $x2 [expr {$yt + $gap + $w}]
        foreach ys [list [expr {$yb - $gap - $w / 2.0}] [expr {$yt + $gap + $w / 2.0}]] {
            via via1 $x $ys
            keep vss $x $ys
        }
        return [list $xa [expr {$yb - 1.6}] $xb [expr {$yt + $gap + $w}]]
    }
    foreach xs [list [expr {$xa - $gap - $w / 2.0}] [expr {$xb + $gap + $w / 2.0}]] {
        tap p [expr {$xs - $w / 2.0}] $yb [expr {$xs + $w / 2.0}] $yt
        via via1 $xs [expr {$yt - 0.3}]
        keep vss $xs [expr {$yt - 0.3}]
    }
    return [list [expr {$xa - $gap - $w}] [expr {$yb - 1.6}] [expr {$xb + $gap + $w}] $yt]
}

# n+ diode in the substrate (pw2nd) centred at (x, y), its cathode on via1
# kept as a tap of the net given
proc draw::diode {cell net w l x y} {
    device $cell sky130_fd_pr__diode_pw2nd_05v5 \
        [list w $w l $l area [expr {$w * $l}] peri [expr {2.0 * ($w + $l)}]] $x $y
    via via1 $x $y
    keep $net $x $y
}
