* ----------------------------------------------------------------------------
* tuning.spice    steering gate lines and the follower reference level
* ----------------------------------------------------------------------------

.subckt tuning vdd vss va itune ref pb pc nb

* ----------------------------------------------------------------------------
* Reference level
* ----------------------------------------------------------------------------

* replica follower current, two pb units
xpr1   pr1   pb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=20  ad=0.29   as=0.29   pd=2.58   ps=2.58    ; bias unit, 20 nA
xpcr1  ref   pc    pr1   vdd  sky130_fd_pr__pfet_01v8  w=1    l=2   ad=0.29   as=0.29   pd=2.58   ps=2.58    ; bias cascode unit
xpr2   pr2   pb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=20  ad=0.29   as=0.29   pd=2.58   ps=2.58    ; bias unit, 20 nA
xpcr2  ref   pc    pr2   vdd  sky130_fd_pr__pfet_01v8  w=1    l=2   ad=0.29   as=0.29   pd=2.58   ps=2.58    ; bias cascode unit

* M1 replica on the E-level diode
xm1r   ref   ref   erest vss  sky130_fd_pr__nfet_01v8  w=4    l=2   ad=1.16   as=1.16   pd=8.58   ps=8.58    ; replica of M1 at the same 40 nA
xde    erest erest vss   vss  sky130_fd_pr__nfet_01v8  w=10   l=4   ad=2.9    as=2.9    pd=20.58  ps=20.58   ; sets E near 0.43 V at 40 nA

* ----------------------------------------------------------------------------
* Steering gate level
* ----------------------------------------------------------------------------

* replica chain current, two pb units
xpg1   pg1   pb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=20  ad=0.29   as=0.29   pd=2.58   ps=2.58    ; bias unit, 20 nA
xpcg1  vg    pc    pg1   vdd  sky130_fd_pr__pfet_01v8  w=1    l=2   ad=0.29   as=0.29   pd=2.58   ps=2.58    ; bias cascode unit
xpg2   pg2   pb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=20  ad=0.29   as=0.29   pd=2.58   ps=2.58    ; bias unit, 20 nA
xpcg2  vg    pc    pg2   vdd  sky130_fd_pr__pfet_01v8  w=1    l=2   ad=0.29   as=0.29   pd=2.58   ps=2.58    ; bias cascode unit

* buffer replica, M4 replica and the T level
xmar   vg    vg    var   vss  sky130_fd_pr__nfet_01v8  w=10   l=4   ad=2.9    as=2.9    pd=20.58  ps=20.58   ; replica of the buffer follower
xm4r   var   var   tr    vss  sky130_fd_pr__nfet_01v8  w=10   l=4   ad=2.9    as=2.9    pd=20.58  ps=20.58   ; replica of M4 at rest, 40 nA
xrt    tr    vss   vss  sky130_fd_pr__res_xhigh_po  w=0.35  l=447   ; 3.3 MOhm, T near 0.13 V at 40 nA

* T and itune clamps, the drain junctions of off PMOS, and an n+ diode
* that keeps itune, which has only gates and Rf on it, above vss
xmt    vdd   vdd   tr    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1   ad=0.12   as=0.12   pd=1.42   ps=1.42    ; keeps T below vdd + 0.6 V, out of the resistor model's false solution
xmi    vdd   vdd   itune vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1   ad=0.12   as=0.12   pd=1.42   ps=1.42    ; keeps itune below vdd + 0.6 V, out of Rf's false solution
xdn    vss   itune                sky130_fd_pr__diode_pw2nd_05v5  area=1  perim=4                     ; keeps itune above vss - 0.6 V, out of Rf's false solution

* antenna tie-downs
xdpb   vss   pb                   sky130_fd_pr__diode_pw2nd_05v5  area=0.2025  perim=1.8              ; antenna tie-down, pb reaches only gates here
xdpc   vss   pc                   sky130_fd_pr__diode_pw2nd_05v5  area=0.2025  perim=1.8              ; antenna tie-down, pc reaches only gates here

* ----------------------------------------------------------------------------
* Buffer and tuning resistor
* ----------------------------------------------------------------------------

xbuffer  vdd  vss  vg  va  va  pb  pc  tuning_buffer

xrf    va    itune vss  sky130_fd_pr__res_xhigh_po  w=0.35  l=182   ; Rf, matched to the resistor that makes itune

* The steering gate line vb is the itune pin itself, since it drives gates only.

.ends tuning

* ----------------------------------------------------------------------------
* Buffer, flipped-voltage follower on va
* ----------------------------------------------------------------------------

* The shunt drain is a port of its own, so the loop testbench can open the
* buffer loop there. The tuning block ties it to va.

.subckt tuning_buffer vdd vss vg va shunt pb pc

* follower current, two pb units
xpb1   pb1   pb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=20  ad=0.29   as=0.29   pd=2.58   ps=2.58    ; bias unit, 20 nA
xpcb1  xa    pc    pb1   vdd  sky130_fd_pr__pfet_01v8  w=1    l=2   ad=0.29   as=0.29   pd=2.58   ps=2.58    ; bias cascode unit
xpb2   pb2   pb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=20  ad=0.29   as=0.29   pd=2.58   ps=2.58    ; bias unit, 20 nA
xpcb2  xa    pc    pb2   vdd  sky130_fd_pr__pfet_01v8  w=1    l=2   ad=0.29   as=0.29   pd=2.58   ps=2.58    ; bias cascode unit

* standing current into va, so the buffer can source the tuning current
xps1   ps1   pb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=20  ad=0.29   as=0.29   pd=2.58   ps=2.58    ; bias unit, 20 nA
xpcs1  va    pc    ps1   vdd  sky130_fd_pr__pfet_01v8  w=1    l=2   ad=0.29   as=0.29   pd=2.58   ps=2.58    ; bias cascode unit
xps2   ps2   pb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=20  ad=0.29   as=0.29   pd=2.58   ps=2.58    ; bias unit, 20 nA
xpcs2  va    pc    ps2   vdd  sky130_fd_pr__pfet_01v8  w=1    l=2   ad=0.29   as=0.29   pd=2.58   ps=2.58    ; bias cascode unit

* follower
xma    xa    vg    va    vss  sky130_fd_pr__nfet_01v8  w=10   l=4   ad=2.9    as=2.9    pd=20.58  ps=20.58   ; matches its replica, va tracks var

* shunt, four in series
xmba   shunt xa    mba   vss  sky130_fd_pr__nfet_01v8  w=0.5  l=20  ad=0.145  as=0.145  pd=1.58   ps=1.58    ; long stack keeps xa above va
xmbb   mba   xa    mbb   vss  sky130_fd_pr__nfet_01v8  w=0.5  l=20  ad=0.145  as=0.145  pd=1.58   ps=1.58    ; long stack keeps xa above va
xmbc   mbb   xa    mbc   vss  sky130_fd_pr__nfet_01v8  w=0.5  l=20  ad=0.145  as=0.145  pd=1.58   ps=1.58    ; long stack keeps xa above va
xmbd   mbc   xa    vss   vss  sky130_fd_pr__nfet_01v8  w=0.5  l=20  ad=0.145  as=0.145  pd=1.58   ps=1.58    ; long stack keeps xa above va

* dominant pole of the buffer loop
xcxa   xa    vss  sky130_fd_pr__cap_mim_m3_1  w=22  l=22   ; about 1 pF

.ends tuning_buffer
