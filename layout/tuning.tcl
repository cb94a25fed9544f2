# ----------------------------------------------------------------------------
# tuning.tcl    tuning block layout, ports on the bottom edge
# ----------------------------------------------------------------------------

namespace eval tuning {

    # spine, port trunks 2 um apart so that their pins are too
    variable spine    {vdd vss ref pb pc nb}
    variable ports    {vdd vss va itune ref pb pc nb}
    variable left     14.0
    variable bottom   2.0
}

# ----------------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------------

# Each neighbour pair shares the net of the terminals that face each other
# across the guard bar, and the internal nets of the shunt stack and of the
# bias pairs are bridged there instead of taking a track.

# replicas, follower and shunt stack
set tuning::nmos {
    {nfet_01v8 10 4   vss   erest erest}
    {nfet_01v8 4  2   erest ref   ref}
    {nfet_01v8 10 4   vg    vg    var}
    {nfet_01v8 10 4   var   var   tr}
    {nfet_01v8 10 4   xa    vg    va}
    {nfet_01v8 0.5 20 va    xa    mba}
    {nfet_01v8 0.5 20 mba   xa    mbb}
    {nfet_01v8 0.5 20 mbb   xa    mbc}
    {nfet_01v8 0.5 20 mbc   xa    vss}
}
set tuning::nmos_bridged {mba mbb mbc}

# bias units with their cascodes, then the T and itune clamps
set tuning::pmos {
    {pfet_01v8 1 20   vdd   pb    pr1}   {pfet_01v8 1 2    pr1   pc    ref}
    {pfet_01v8 1 20   vdd   pb    pr2}   {pfet_01v8 1 2    pr2   pc    ref}
    {pfet_01v8 1 20   vdd   pb    pg1}   {pfet_01v8 1 2    pg1   pc    vg}
    {pfet_01v8 1 20   vdd   pb    pg2}   {pfet_01v8 1 2    pg2   pc    vg}
    {pfet_01v8 1 20   vdd   pb    pb1}   {pfet_01v8 1 2    pb1   pc    xa}
    {pfet_01v8 1 20   vdd   pb    pb2}   {pfet_01v8 1 2    pb2   pc    xa}
    {pfet_01v8 1 20   vdd   pb    ps1}   {pfet_01v8 1 2    ps1   pc    va}
    {pfet_01v8 1 20   vdd   pb    ps2}   {pfet_01v8 1 2    ps2   pc    va}
    {pfet_01v8 0.42 1 tr    vdd   vdd}   {pfet_01v8 0.42 1 itune vdd   vdd}
}
set tuning::pmos_bridged {pr1 pr2 pg1 pg2 pb1 pb2 ps1 ps2}

# ----------------------------------------------------------------------------
# Resistors, one snake each
# ----------------------------------------------------------------------------

# Magic extracts a snake of n segments of length l as n l + 0.13 (n - 1)
# + 1.2 um, which gives 447.1 um and 181.8 um here. A segment length off
# the 0.02 um grid extracts up to 1.5% long, so l stays on that grid.
set tuning::snakes {
    {tr vss   7.56 58}
    {va itune 7.40 24}
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# centres of the devices of a row that starts at x, then its right end
proc tuning::along {items x} {
    set centres {}
    foreach item $items {
        lassign $item type w l
        lassign [draw::ring_extent $type $w $l 0] hx
        lappend centres [expr {$x + $hx}]
        set x [expr {$x + 2.0 * $hx}]
    }
    return [lappend centres $x]
}

# Trunks. The spine on the left carries the supplies and the bias lines.
# va and itune run down from the two ends of Rf, and the nets shared by
# both channels cross the PMOS row over a bias unit's long gate, so that no
# track runs back to the spine.
proc tuning::trunks {snake_x} {
    variable spine
    variable pmos
    variable snakes
    variable left
    set trunks {}
    set i 0
    foreach net $spine {
        lappend trunks $net [expr {1.0 + 2.0 * $i}]
        incr i
    }
    lappend trunks erest 2.0 var 4.0

    set rf [lsearch -index 0 $snakes va]
    lassign [lindex $snake_x $rf] centre count
    set half [expr {($count - 1) * 0.83 / 2.0}]
    lappend trunks va    [expr {$centre - $half}]
    lappend trunks itune [expr {$centre + $half}]

    set units [along $pmos $left]
    lappend trunks vg [expr {[lindex $units 6] - 5.0}]
    lappend trunks tr [expr {[lindex $units 8] + 4.8}]
    lappend trunks xa [expr {[lindex $units 10] - 5.0}]
    return $trunks
}

proc tuning::draw {} {
    variable ports
    variable left
    variable bottom
    variable nmos
    variable nmos_bridged
    variable pmos
    variable pmos_bridged
    variable snakes

    # NMOS row, then the snakes, the itune clamp diode and the pole
    # capacitor with xa on its top plate
    set x [expr {[lindex [along $nmos $left] end] + 2.0}]
    set snake_x {}
    foreach item $snakes {
        lassign $item a b l count
        set half [expr {(($count - 1) * 0.83 + 0.35) / 2.0}]
        lappend snake_x [list [expr {$x + $half}] $count]
        set x [expr {$x + 2.0 * $half + 1.5}]
    }
    set trunks [trunks $snake_x]

    draw::fresh tuning
    draw::reset $trunks
    lassign [draw::mos_row tuning $nmos $left $bottom] top
    foreach net $nmos_bridged {
        draw::bridge $net
    }
    foreach item $snakes position $snake_x {
        lassign $item a b l count
        set yc [expr {$bottom + 1.6 + $l / 2.0 + 1.34}]
        lassign [draw::snake tuning $a $b $l $count [lindex $position 0] $yc] x1 y1 x2 y2
        set top [expr {max($top, $y2)}]
    }

    # n+ diode, keeps itune above vss - 0.6 V
    set xd [expr {$x + 1.2}]
    set yd [expr {$bottom + 1.2}]
    draw::diode tuning itune 1.0 1.0 $xd $yd

    set xc [expr {$xd + 2.5 + 12.0}]
    set top [expr {max($top, [draw::mim tuning xa 22 $xc [expr {$bottom + 12.0}] 5.0])}]   ;# about 1 pF, buffer loop pole
    set width [expr {$xc + 13.0}]
    set top [draw::channel $top]

    # PMOS row, with the tie-downs of the two gate lines beside it
    lassign [draw::mos_row tuning $pmos $left [expr {$top + 0.6}]] rowtop right
    foreach net $pmos_bridged {
        draw::bridge $net
    }
    set yc [expr {($top + 0.6 + $rowtop) / 2.0}]
    draw::diode tuning pb 0.45 0.45 [expr {$right + 2.5}] $yc   ;# antenna tie-down, pb reaches only gates here
    draw::diode tuning pc 0.45 0.45 [expr {$right + 4.5}] $yc   ;# antenna tie-down, pc reaches only gates here
    set width [expr {max($width, $right + 7.0)}]
    set top [draw::channel $rowtop]

    # trunks, pins and the substrate ring, tied to the vss trunk
    set height [draw::snap [expr {$top + 1.0}]]
    set width  [draw::snap $width]
    draw::trunks $ports $height bottom
    draw::edge_pins tuning $ports $width $height bottom
    draw::ring p 0 0 $width $height
    draw::via via1 [dict get $trunks vss] 0.21
    draw::outline $width $height
    puts [format "tuning: %.2f um by %.2f um" $width $height]
}

tuning::draw
