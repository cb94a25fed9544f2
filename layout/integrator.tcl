# ----------------------------------------------------------------------------
# integrator.tcl    integrator layout, device rows and channels
# ----------------------------------------------------------------------------

namespace eval integrator {

    # Spine, port trunks 2 um apart so that their pins are too. Each inner
    # trunk sits between two ports, and the twins of the two halves sit
    # between ports of the same kind, E between bias lines and X beside vdd.
    # The two T trunks stand together past the last port, clear of va and
    # vb, since a T trunk beside one of them alone loads one half's steering
    # pair more than the other's.
    variable ports    {vss vdd pb pc nb va vb ref cap out}
    variable trunks   {}
    set i 0
    foreach net $ports {
        lappend trunks $net [expr {1.0 + 2.0 * $i}]
        incr i
    }
    lappend trunks x_r   2.0   x_s   4.0   ecap  6.0   eref  8.0 \
                   g2_s  10.0  g2_r  12.0  d5_s  14.0  d5_r  16.0 \
                   mirror 18.0 pu1_s 20.0  pu2_s 21.0  pu1_r 22.0  pu2_r 23.0 \
                   t_s   24.5  t_r   25.5
    variable left 29.0
}

# ----------------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------------

# Each row is listed with the order of its channel's tracks from the bottom
# up and the nets tied down beside it. Both halves get the same wiring: the
# tracks of one half mirror those of the other about the shared nets, so
# that every E, X and T track has the like neighbours of its twin.

set integrator::rows {}

# M1 fingers, ABBA with dummies
lappend integrator::rows {cap ecap x_s vss x_r eref ref} {cap ref} {
    {nfet_01v8 2 2 vss vss vss}   {nfet_01v8 2 2 ecap cap x_s}   {nfet_01v8 2 2 eref ref x_r}
    {nfet_01v8 2 2 eref ref x_r}  {nfet_01v8 2 2 ecap cap x_s}   {nfet_01v8 2 2 vss vss vss}
}

# M4 and M5 fingers of both halves, common-centroid quad over two rows
lappend integrator::rows {ecap t_s d5_s va vss vb d5_r t_r eref} {va vb} {
    {nfet_01v8 5 4 vss vss vss}   {nfet_01v8 5 4 t_s va ecap}    {nfet_01v8 5 4 t_s vb d5_s}
    {nfet_01v8 5 4 t_r vb d5_r}   {nfet_01v8 5 4 t_r va eref}    {nfet_01v8 5 4 vss vss vss}
}
lappend integrator::rows {ecap t_s d5_s va vss vb d5_r t_r eref} {} {
    {nfet_01v8 5 4 vss vss vss}   {nfet_01v8 5 4 t_r va eref}    {nfet_01v8 5 4 t_r vb d5_r}
    {nfet_01v8 5 4 t_s vb d5_s}   {nfet_01v8 5 4 t_s va ecap}    {nfet_01v8 5 4 vss vss vss}
}

# level shifters, shunts and M5 cascodes
lappend integrator::rows {x_s g2_s t_s d5_s out vss vdd ref mirror d5_r t_r g2_r x_r} {} {
    {nfet_01v8 10 4 g2_s x_s vdd} {nfet_01v8 10 4 g2_r x_r vdd}  {nfet_01v8 10 4 vss g2_s t_s}
    {nfet_01v8 10 4 vss g2_r t_r} {nfet_01v8 4 2 d5_s ref out}   {nfet_01v8 4 2 d5_r ref mirror}
}

# level shifter bias units
lappend integrator::rows {g2_s vss nb g2_r} {} {
    {nfet_01v8 2 20 vss nb g2_s}  {nfet_01v8 2 20 vss nb g2_r}
}

# follower bias units
lappend integrator::rows {pu1_s pu2_s vdd pb} {} {
    {pfet_01v8 1 20 vdd pb pu1_s} {pfet_01v8 1 20 vdd pb pu2_s}
}
lappend integrator::rows {pu1_r pu2_r vdd pb} {} {
    {pfet_01v8 1 20 vdd pb pu1_r} {pfet_01v8 1 20 vdd pb pu2_r}
}

# bias cascodes and E clamps
lappend integrator::rows {x_s pu1_s pu2_s ecap pc vdd nb pb eref pu2_r pu1_r x_r} {pc pb nb} {
    {pfet_01v8 1 2 pu1_s pc x_s}  {pfet_01v8 1 2 pu2_s pc x_s}   {pfet_01v8 1 2 pu1_r pc x_r}
    {pfet_01v8 1 2 pu2_r pc x_r}  {pfet_01v8 0.42 1 ecap vdd vdd} {pfet_01v8 0.42 1 eref vdd vdd}
}

# output mirror, ABBA with dummies
lappend integrator::rows {vdd mirror out} {} {
    {pfet_01v8_lvt 5 10 vdd vdd vdd turned}       {pfet_01v8_lvt 5 10 vdd mirror mirror turned}
    {pfet_01v8_lvt 5 10 vdd mirror out turned}    {pfet_01v8_lvt 5 10 vdd mirror out turned}
    {pfet_01v8_lvt 5 10 vdd mirror mirror turned} {pfet_01v8_lvt 5 10 vdd vdd vdd turned}
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

proc integrator::draw {} {
    variable left
    variable ports
    variable trunks
    variable rows

    draw::fresh integrator
    draw::reset $trunks

    # Degeneration, both halves in one snake, and the capacitors stacked
    # beside it. The stubs of the lower capacitor pass under the upper one.
    set width [expr {$left + 43.0}]
    draw::snake integrator ecap eref 52.92 20 [expr {$left + 8.5}] 32.0   ;# 1062 um, 7.8 MOhm
    draw::mim integrator x_s 22 [expr {$left + 31.0}] 12.5 5.0   ;# about 1 pF, follower loop pole
    draw::mim integrator x_r 22 [expr {$left + 31.0}] 39.1 8.0
    set top [draw::channel 63.0 {x_s ecap vss eref x_r}]

    foreach {order ties items} $rows {
        set bottom [expr {$top + 0.6}]
        lassign [draw::mos_row integrator $items $left $bottom] rowtop right
        set width [expr {max($width, $right)}]
        set x $right
        foreach net $ties {
            set x [expr {$x + 2.5}]
            draw::diode integrator $net 0.45 0.45 $x [expr {($bottom + $rowtop) / 2.0}]
            set width [expr {max($width, $x + 1.0)}]
        }
        set top [draw::channel $rowtop $order]
    }

    # trunks, pins and the substrate ring, tied to the vss trunk at the top
    set height [draw::snap [expr {$top + 1.0}]]
    set width  [draw::snap [expr {$width + 1.5}]]
    draw::trunks $ports $height top
    draw::edge_pins integrator $ports $width $height top
    draw::ring p 0 0 $width $height
    draw::via via1 [dict get $trunks vss] [expr {$height - 0.21}]
    draw::outline $width $height
}

integrator::draw
