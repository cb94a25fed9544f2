* ----------------------------------------------------------------------------
* bias_tree.spice    gate lines of the unit current sources from iref
* ----------------------------------------------------------------------------

.subckt bias_tree vdd vss nb nc pb pc pbd pcl

* reference diode, cascoded, with the nb line on its drain (the iref pin)
xref1   nb     nc     nref   vss   sky130_fd_pr__nfet_01v8      w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; cascode unit, 50 nA
xref2   nb     nc     nref   vss   sky130_fd_pr__nfet_01v8      w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; cascode unit, 50 nA
xref3   nref   nb     vss    vss   sky130_fd_pr__nfet_01v8      w=2    l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   ; nb unit, 50 nA
xref4   nref   nb     vss    vss   sky130_fd_pr__nfet_01v8      w=2    l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   ; nb unit, 50 nA

* nc, weak diode
xncs    nc     pb     vdd    vdd   sky130_fd_pr__pfet_01v8      w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58   ; pb unit, 20 nA
xnc1    nc     nc     nc1    vss   sky130_fd_pr__nfet_01v8      w=0.5  l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   ; five in series, unit drains near 0.2 V
xnc2    nc1    nc     nc2    vss   sky130_fd_pr__nfet_01v8      w=0.5  l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   ; stack
xnc3    nc2    nc     nc3    vss   sky130_fd_pr__nfet_01v8      w=0.5  l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   ; stack
xnc4    nc3    nc     nc4    vss   sky130_fd_pr__nfet_01v8      w=0.5  l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   ; stack
xnc5    nc4    nc     vss    vss   sky130_fd_pr__nfet_01v8      w=0.5  l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   ; stack

* pb, diode of five units
xpbs1   pb     nb     vss    vss   sky130_fd_pr__nfet_01v8      w=2    l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   ; nb unit, 50 nA; no nc cascode, since nc needs pb to start
xpbs2   pb     nb     vss    vss   sky130_fd_pr__nfet_01v8      w=2    l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   ; nb unit, 50 nA
xpb1    pb     pc     pref   vdd   sky130_fd_pr__pfet_01v8      w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; cascode unit, 20 nA
xpb2    pb     pc     pref   vdd   sky130_fd_pr__pfet_01v8      w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; cascode unit, 20 nA
xpb3    pb     pc     pref   vdd   sky130_fd_pr__pfet_01v8      w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; cascode unit, 20 nA
xpb4    pb     pc     pref   vdd   sky130_fd_pr__pfet_01v8      w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; cascode unit, 20 nA
xpb5    pb     pc     pref   vdd   sky130_fd_pr__pfet_01v8      w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; cascode unit, 20 nA
xpb6    pref   pb     vdd    vdd   sky130_fd_pr__pfet_01v8      w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58   ; pb unit, 20 nA
xpb7    pref   pb     vdd    vdd   sky130_fd_pr__pfet_01v8      w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58   ; pb unit, 20 nA
xpb8    pref   pb     vdd    vdd   sky130_fd_pr__pfet_01v8      w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58   ; pb unit, 20 nA
xpb9    pref   pb     vdd    vdd   sky130_fd_pr__pfet_01v8      w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58   ; pb unit, 20 nA
xpb10   pref   pb     vdd    vdd   sky130_fd_pr__pfet_01v8      w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58   ; pb unit, 20 nA

* pc, weak diode
xpcs1   pc     nc     pcn    vss   sky130_fd_pr__nfet_01v8      w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; cascode unit, 50 nA
xpcs2   pcn    nb     vss    vss   sky130_fd_pr__nfet_01v8      w=2    l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   ; nb unit, 50 nA
xpc1    pc     pc     pc1    vdd   sky130_fd_pr__pfet_01v8      w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58   ; two in series, unit drains near 0.25 V below vdd
xpc2    pc1    pc     vdd    vdd   sky130_fd_pr__pfet_01v8      w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58   ; stack

* pcl, weak low-threshold diode, degenerated
xpls1   pcl    nc     pln    vss   sky130_fd_pr__nfet_01v8      w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; cascode unit, 50 nA
xpls2   pln    nb     vss    vss   sky130_fd_pr__nfet_01v8      w=2    l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   ; nb unit, 50 nA
xpl1    pcl    pcl    pla    vdd   sky130_fd_pr__pfet_01v8_lvt  w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58   ; mirror drains 0.22 V below their sources
xplr    vdd    pla    vss          sky130_fd_pr__res_xhigh_po   w=0.35 l=270                                          ; 2 MOhm, 0.1 V at 50 nA as in the mirrors
xdcl    vss    pla                 sky130_fd_pr__diode_pw2nd_05v5  area=1  perim=4                                       ; keeps the node above vss - 0.6 V, out of the resistor model's false solution

* pbd, degenerated diode of five units
xpds1   pbd    nc     pdn1   vss   sky130_fd_pr__nfet_01v8      w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; cascode unit, 50 nA
xpds2   pdn1   nb     vss    vss   sky130_fd_pr__nfet_01v8      w=2    l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   ; nb unit, 50 nA
xpds3   pbd    nc     pdn2   vss   sky130_fd_pr__nfet_01v8      w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; cascode unit, 50 nA
xpds4   pdn2   nb     vss    vss   sky130_fd_pr__nfet_01v8      w=2    l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   ; nb unit, 50 nA
xpd1    pbd    pcl    pdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=5    l=2    ad=1.45   as=1.45   pd=10.58  ps=10.58  ; low-threshold cascode, 50 nA
xpd2    pbd    pcl    pdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=5    l=2    ad=1.45   as=1.45   pd=10.58  ps=10.58  ; low-threshold cascode, 50 nA
xpd3    pdd    pbd    pda    vdd   sky130_fd_pr__pfet_01v8      w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58   ; pb unit size, 20 nA
xpd4    pdd    pbd    pda    vdd   sky130_fd_pr__pfet_01v8      w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58   ; pb unit size, 20 nA
xpd5    pdd    pbd    pda    vdd   sky130_fd_pr__pfet_01v8      w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58   ; pb unit size, 20 nA
xpd6    pdd    pbd    pda    vdd   sky130_fd_pr__pfet_01v8      w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58   ; pb unit size, 20 nA
xpd7    pdd    pbd    pda    vdd   sky130_fd_pr__pfet_01v8      w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58   ; pb unit size, 20 nA
xpdr1   vdd    pda    vss          sky130_fd_pr__res_xhigh_po   w=0.35 l=270                                          ; 2 MOhm, two give 0.1 V at 100 nA
xpdr2   vdd    pda    vss          sky130_fd_pr__res_xhigh_po   w=0.35 l=270                                          ; 2 MOhm, two give 0.1 V at 100 nA
xdcd    vss    pda                 sky130_fd_pr__diode_pw2nd_05v5  area=1  perim=4                                       ; keeps the node above vss - 0.6 V, out of the resistor model's false solution

* line bypass
xcnb    vss    nb     vss    vss   sky130_fd_pr__nfet_01v8      w=10   l=10   ad=2.9    as=2.9    pd=20.58  ps=20.58  ; MOS capacitor, about 1 pF
xcnc    vss    nc     vss    vss   sky130_fd_pr__nfet_01v8      w=10   l=10   ad=2.9    as=2.9    pd=20.58  ps=20.58  ; MOS capacitor, about 1 pF
xcpb    vdd    pb     vdd    vdd   sky130_fd_pr__pfet_01v8      w=10   l=10   ad=2.9    as=2.9    pd=20.58  ps=20.58  ; MOS capacitor, about 1 pF
xcpc    vdd    pc     vdd    vdd   sky130_fd_pr__pfet_01v8      w=10   l=10   ad=2.9    as=2.9    pd=20.58  ps=20.58  ; MOS capacitor, about 1 pF
xcpd    vdd    pbd    vdd    vdd   sky130_fd_pr__pfet_01v8      w=10   l=10   ad=2.9    as=2.9    pd=20.58  ps=20.58  ; MOS capacitor, about 1 pF
xcpl    vdd    pcl    vdd    vdd   sky130_fd_pr__pfet_01v8      w=10   l=10   ad=2.9    as=2.9    pd=20.58  ps=20.58  ; MOS capacitor, about 1 pF

.ends bias_tree
