# ----------------------------------------------------------------------------
# core.tcl    leapfrog core, block placement and channel wiring
# ----------------------------------------------------------------------------

global pins size
set core_here [file dirname [info script]]

foreach block {integrator capacitors tuning} {
    source [file join $core_here $block.tcl]
}

# ----------------------------------------------------------------------------
# Dimensions and nets
# ----------------------------------------------------------------------------

array set core_dim {
    gap      10.0
    band     3.0
    track_w  1.0
    pitch    2.0
    stub_w   0.5
    neck_w   0.3
    label_w  2.0
}

# gap is the space between the array and each integrator, band the space
# between a block edge and the channel, where stubs change layer. A stub is
# narrowed to neck_w inside a pin rectangle so that it stays within the pin.

# instance ports to core nets, in the subcircuits' port order
array set core_ports {
    integrator  {vdd vss cap out ref va vb pb pc nb}
    capacitors  {ca cb vss}
    tuning      {vdd vss va itune ref pb pc nb}
}
array set core_nets {
    xinta  {vdd vss ca s  ref va itune pb pc nb}
    xintb  {vdd vss cb ca ref va itune pb pc nb}
    xcaps  {ca cb vss}
    xtune  {vdd vss va itune ref pb pc nb}
}
set core_instances {xinta integrator xintb integrator xcaps capacitors xtune tuning}
set core_pins      {vdd vss s ca cb itune pb pc nb}
set core_short     {s}

# Tracks from the bottom up. vss lies between S and CA, nb between CA and
# CB, which are quiet, then the tuning lines, and the PMOS gate lines,
# which follow vdd, beside vdd at the top. Ripple moves every NMOS sink
# from nb and every steering pair from va and itune, so none of the three
# lies beside a line that follows vdd: with va beside pc the macro read
# 43.7 dB at 100 kHz, and with vdd beside CB and nb 47 dB.
set core_tracks    {s vss ca nb cb itune va ref pc pb vdd}

proc core_layer {name} {
    switch -regexp -- [string tolower $name] {
        {^(m|met|metal)2$} { return m2 }
        {^(m|met|metal)3$} { return m3 }
        default { error "core: pin layer $name is neither metal2 nor metal3" }
    }
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# The array sits at the origin, the integrators beside it with their tops
# level with its top, B mirrored left to right. The channel runs above the
# three, and the tuning block sits above the channel, centred on the array.
proc core_place {} {
    global core_dim core_tracks core_instances size core_place core_track_y core_width
    lassign $size(integrator) int_w int_h
    lassign $size(capacitors) cap_w cap_h
    lassign $size(tuning)     tune_w tune_h
    set gap $core_dim(gap)

    set core_place(xcaps) [list 0.0 0.0 0]
    set core_place(xinta) [list [expr {-$gap - $int_w}] [expr {$cap_h - $int_h}] 0]
    set core_place(xintb) [list [expr {$cap_w + $gap}] [expr {$cap_h - $int_h}] 1]

    set channel_y0 [expr {$cap_h + $core_dim(band)}]
    set i 0
    foreach net $core_tracks {
        set core_track_y($net) [expr {$channel_y0 + ($i + 0.5) * $core_dim(pitch)}]
        incr i
    }
    set channel_y1 [expr {$channel_y0 + $i * $core_dim(pitch)}]
    set core_place(xtune) [list [draw::snap [expr {($cap_w - $tune_w) / 2.0}]] [expr {$channel_y1 + $core_dim(band)}] 0]
    set core_width [list [expr {-$gap - $int_w}] [expr {$cap_w + $gap + $int_w}]]
    puts "core: channel from $channel_y0 to $channel_y1 um"

    draw::fresh core

    foreach {inst cell} $core_instances {
        lassign $core_place($inst) x y flip
        box values 0 0 0 0
        if {$flip} {
            getcell $cell 0h child [lindex $size($cell) 0]um 0um parent ${x}um ${y}um
        } else {
            getcell $cell child 0um 0um parent ${x}um ${y}um
        }
        identify $inst
        select clear
        puts "core: $inst ($cell) at $x $y, mirrored $flip"
    }
}

# ----------------------------------------------------------------------------
# Stubs
# ----------------------------------------------------------------------------

# Blocks below the channel reach it on metal2 and the tuning block above it
# on metal4, so stubs from the two sides never meet. Each stub leaves its
# pin on the pin's own layer and changes layer in the band outside the
# block.
proc core_stubs {} {
    global core_dim core_ports core_nets core_instances core_place core_track_y core_track_x pins size
    set hs [expr {$core_dim(stub_w) / 2.0}]
    set hn [expr {$core_dim(neck_w) / 2.0}]
    set half_band [expr {$core_dim(band) / 2.0}]

    foreach {inst cell} $core_instances {
        lassign $core_place($inst) x0 y0 flip
        lassign $size($cell) cell_w cell_h
        foreach port $core_ports($cell) net $core_nets($inst) {
            if {![info exists pins($cell,$port)]} {
                error "core: no pin for $cell $port"
            }
            lassign $pins($cell,$port) px py player
            set layer [core_layer $player]
            set x [expr {$flip ? $x0 + $cell_w - $px : $x0 + $px}]
            set y [expr {$y0 + $py}]
            set ty $core_track_y($net)
            lappend core_track_x($net) $x

            if {$inst ne "xtune"} {
                set edge [expr {$y0 + $cell_h}]
                set turn [expr {$edge + $half_band}]
                draw::rect $layer [expr {$x - $hn}] $y [expr {$x + $hn}] $edge
                draw::rect $layer [expr {$x - $hs}] $edge [expr {$x + $hs}] [expr {$turn + $hs}]
                if {$layer eq "m3"} {
                    draw::via via2 $x $turn
                }
                draw::rect m2 [expr {$x - $hs}] [expr {$turn - $hs}] [expr {$x + $hs}] [expr {$ty + $hs}]
                draw::via via2 $x $ty
            } else {
                set edge $y0
                set turn [expr {$edge - $half_band}]
                draw::rect $layer [expr {$x - $hn}] $y [expr {$x + $hn}] $edge
                draw::rect $layer [expr {$x - $hs}] $edge [expr {$x + $hs}] [expr {$turn - $hs}]
                if {$layer eq "m2"} {
                    draw::via via2 $x $turn
                    draw::rect m3 [expr {$x - $hs}] [expr {$turn - $hs}] [expr {$x + $hs}] [expr {$turn + $hs}]
                }
                draw::via via3 $x $turn
                draw::rect m4 [expr {$x - $hs}] [expr {$turn + $hs}] [expr {$x + $hs}] [expr {$ty - $hs}]
                draw::via via3 $x $ty
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Tracks and labels
# ----------------------------------------------------------------------------

# Port tracks run across the whole core, so that the level above can reach
# each port from either side. S runs from the left edge to integrator A
# alone, because the summing node must carry little capacitance. Inner
# nets end at their outermost stubs.
proc core_wires {} {
    global core_dim core_tracks core_pins core_short core_track_y core_track_x core_width
    set ht [expr {$core_dim(track_w) / 2.0}]
    lassign $core_width left right

    foreach net $core_tracks {
        if {$net in $core_short} {
            set x0 $left
            set x1 [expr {[tcl::mathfunc::max {*}$core_track_x($net)] + $ht}]
        } elseif {$net in $core_pins} {
            set x0 $left
            set x1 $right
        } else {
            set x0 [expr {[tcl::mathfunc::min {*}$core_track_x($net)] - $ht}]
            set x1 [expr {[tcl::mathfunc::max {*}$core_track_x($net)] + $ht}]
        }
        draw::rect m3 $x0 [expr {$core_track_y($net) - $ht}] $x1 [expr {$core_track_y($net) + $ht}]
    }

    set index 1
    foreach net $core_pins {
        set y $core_track_y($net)
        draw::rect m3 $left [expr {$y - $ht}] [expr {$left + $core_dim(label_w)}] [expr {$y + $ht}]
        label $net w metal3
        port make $index
        incr index
    }

    # inner nets named for probing
    foreach net {ref va} {
        set x [tcl::mathfunc::min {*}$core_track_x($net)]
        set y $core_track_y($net)
        draw::rect m3 $x [expr {$y - $ht}] [expr {$x + $core_dim(label_w)}] [expr {$y + $ht}]
        label $net n metal3
    }
}

# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

core_place
core_stubs
core_wires

select top cell
lassign [box values] x0 y0 x1 y1
puts [format "core: %.2f um by %.2f um" [expr {($x1 - $x0) * 0.005}] [expr {($y1 - $y0) * 0.005}]]
select clear
