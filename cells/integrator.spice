* ----------------------------------------------------------------------------
* integrator.spice    transconductance integrator, flipped-voltage follower pair
* ----------------------------------------------------------------------------

.subckt integrator vdd vss cap out ref va vb pb pc nb

* follower halves, signal and reference
xsignal     vdd  vss  cap  ecap  ecap  out     ref  va  vb  pb  pc  nb  integrator_half
xreference  vdd  vss  ref  eref  eref  mirror  ref  va  vb  pb  pc  nb  integrator_half

* degeneration between the two E nodes
xdegen      ecap  eref  vss  integrator_degeneration

* output mirror, reference-half current into out
xmpda  mirror  mirror  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=5   l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58   ; one of two diode fingers, ABBA with dummies, 100 um2 in all
xmpdb  mirror  mirror  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=5   l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58   ; one of two diode fingers, ABBA with dummies, 100 um2 in all
xmpoa  out     mirror  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=5   l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58   ; one of two output fingers, ABBA with dummies, 100 um2 in all
xmpob  out     mirror  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=5   l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58   ; one of two output fingers, ABBA with dummies, 100 um2 in all

* antenna tie-downs
xdcap  vss  cap  sky130_fd_pr__diode_pw2nd_05v5  area=0.2025  perim=1.8   ; antenna tie-down, cap reaches only M1 gates here
xdref  vss  ref  sky130_fd_pr__diode_pw2nd_05v5  area=0.2025  perim=1.8   ; antenna tie-down, ref reaches only M1 and M6 gates here
xdva   vss  va   sky130_fd_pr__diode_pw2nd_05v5  area=0.2025  perim=1.8   ; antenna tie-down, va reaches only M4 gates here
xdvb   vss  vb   sky130_fd_pr__diode_pw2nd_05v5  area=0.2025  perim=1.8   ; antenna tie-down, vb reaches only M5 gates here
xdnb   vss  nb   sky130_fd_pr__diode_pw2nd_05v5  area=0.2025  perim=1.8   ; antenna tie-down, nb reaches only bias unit gates here
xdpb   vss  pb   sky130_fd_pr__diode_pw2nd_05v5  area=0.2025  perim=1.8   ; antenna tie-down, pb reaches only bias unit gates here
xdpc   vss  pc   sky130_fd_pr__diode_pw2nd_05v5  area=0.2025  perim=1.8   ; antenna tie-down, pc reaches only cascode gates here

.ends integrator

* ----------------------------------------------------------------------------
* Follower half
* ----------------------------------------------------------------------------

* The shunt drain is a port of its own, so the loop testbench can open the
* follower loop at the drain of M4. The integrator ties it to e.

.subckt integrator_half vdd vss gate e shunt drain casc va vb pb pc nb

* follower current, two pb units
xpu1   pu1   pb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=20  ad=0.29   as=0.29   pd=2.58   ps=2.58    ; bias unit, 20 nA
xpc1   x     pc    pu1   vdd  sky130_fd_pr__pfet_01v8  w=1    l=2   ad=0.29   as=0.29   pd=2.58   ps=2.58    ; bias cascode unit
xpu2   pu2   pb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=20  ad=0.29   as=0.29   pd=2.58   ps=2.58    ; bias unit, 20 nA
xpc2   x     pc    pu2   vdd  sky130_fd_pr__pfet_01v8  w=1    l=2   ad=0.29   as=0.29   pd=2.58   ps=2.58    ; bias cascode unit

* dominant pole of the follower loop
xcx    x     vss  sky130_fd_pr__cap_mim_m3_1  w=22  l=22   ; about 1 pF, phase margin over 60 degrees

* follower
xm1a   x     gate  e     vss  sky130_fd_pr__nfet_01v8  w=2    l=2   ad=0.58   as=0.58   pd=4.58   ps=4.58    ; one of two fingers, ABBA across the halves, pair matching sets the output offset
xm1b   x     gate  e     vss  sky130_fd_pr__nfet_01v8  w=2    l=2   ad=0.58   as=0.58   pd=4.58   ps=4.58    ; one of two fingers, ABBA across the halves, pair matching sets the output offset

* level shift, so that X clears the E window with the shunt in weak inversion
xmf    vdd   x     g2    vss  sky130_fd_pr__nfet_01v8  w=10   l=4   ad=2.9    as=2.9    pd=20.58  ps=20.58   ; weak inversion, about 0.4 V shift
xnu    g2    nb    vss   vss  sky130_fd_pr__nfet_01v8  w=2    l=20  ad=0.58   as=0.58   pd=4.58   ps=4.58    ; bias unit, 50 nA

* shunt
xm2    t     g2    vss   vss  sky130_fd_pr__nfet_01v8  w=10   l=4   ad=2.9    as=2.9    pd=20.58  ps=20.58   ; weak inversion up to 230 nA, saturates at T

* E clamp, the drain junction of an off PMOS
xme    vdd   vdd   e     vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1   ad=0.12   as=0.12   pd=1.42   ps=1.42    ; keeps E below vdd + 0.6 V, out of the resistor model's false solution

* steering pair
xm4a   shunt va    t     vss  sky130_fd_pr__nfet_01v8  w=5    l=4   ad=1.45   as=1.45   pd=10.58  ps=10.58   ; one of two fingers, common-centroid quad across the halves, weak inversion up to 170 nA
xm4b   shunt va    t     vss  sky130_fd_pr__nfet_01v8  w=5    l=4   ad=1.45   as=1.45   pd=10.58  ps=10.58   ; one of two fingers, common-centroid quad across the halves, weak inversion up to 170 nA
xm5a   d5    vb    t     vss  sky130_fd_pr__nfet_01v8  w=5    l=4   ad=1.45   as=1.45   pd=10.58  ps=10.58   ; one of two fingers, common-centroid quad across the halves, weak inversion up to 170 nA
xm5b   d5    vb    t     vss  sky130_fd_pr__nfet_01v8  w=5    l=4   ad=1.45   as=1.45   pd=10.58  ps=10.58   ; one of two fingers, common-centroid quad across the halves, weak inversion up to 170 nA

* M5 cascode on ref, so both halves see the same M5 drain voltage
xm6    drain casc  d5    vss  sky130_fd_pr__nfet_01v8  w=4    l=2   ad=1.16   as=1.16   pd=8.58   ps=8.58    ; low DIBL, source near 0.5 V

.ends integrator_half

* ----------------------------------------------------------------------------
* Degeneration
* ----------------------------------------------------------------------------

.subckt integrator_degeneration ecap eref vss

* Both halves are drawn as one device. A node between two series devices
* is left without a DC path, and the operating-point search can then settle
* on a false solution far outside the rails.
xrdeg  ecap  eref  vss  sky130_fd_pr__res_xhigh_po  w=0.35  l=1062   ; 7.8 MOhm, two halves of 3.9, equal margin for the extracted slow and the silicon fast corner

.ends integrator_degeneration
