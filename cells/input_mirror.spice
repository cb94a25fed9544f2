* ----------------------------------------------------------------------------
* input_mirror.spice    cascoded input mirror, sinks 100 nA plus x from s
* ----------------------------------------------------------------------------

.subckt input_mirror vdd vss iin s nc pbd pcl

* bias source, 100 nA into iin
xbr1    vdd    ba     vss          sky130_fd_pr__res_xhigh_po   w=0.35 l=270                                          ; 2 MOhm, two give 0.1 V at 100 nA
xbr2    vdd    ba     vss          sky130_fd_pr__res_xhigh_po   w=0.35 l=270                                          ; 2 MOhm, two give 0.1 V at 100 nA
xclamp  vss    ba                  sky130_fd_pr__diode_pw2nd_05v5  area=1  perim=4                                       ; keeps the node above vss - 0.6 V, out of the resistor model's false solution
xb1     bb     pbd    ba     vdd   sky130_fd_pr__pfet_01v8      w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58   ; pb unit size, 20 nA
xb2     bb     pbd    ba     vdd   sky130_fd_pr__pfet_01v8      w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58   ; pb unit size, 20 nA
xb3     bb     pbd    ba     vdd   sky130_fd_pr__pfet_01v8      w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58   ; pb unit size, 20 nA
xb4     bb     pbd    ba     vdd   sky130_fd_pr__pfet_01v8      w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58   ; pb unit size, 20 nA
xb5     bb     pbd    ba     vdd   sky130_fd_pr__pfet_01v8      w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58   ; pb unit size, 20 nA
xbc1    iin    pcl    bb     vdd   sky130_fd_pr__pfet_01v8_lvt  w=5    l=2    ad=1.45   as=1.45   pd=10.58  ps=10.58  ; low-threshold cascode, 50 nA
xbc2    iin    pcl    bb     vdd   sky130_fd_pr__pfet_01v8_lvt  w=5    l=2    ad=1.45   as=1.45   pd=10.58  ps=10.58  ; low-threshold cascode, 50 nA

* diode on iin
xdcas   iin    nc     da     vss   sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; unit cascode density at 100 nA
xd1     da     iin    vss    vss   sky130_fd_pr__nfet_01v8      w=4    l=20   ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 80 um2 for matching
xd2     da     iin    vss    vss   sky130_fd_pr__nfet_01v8      w=4    l=20   ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 80 um2 for matching

* sink from s
xoc     s      nc     oa     vss   sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; unit cascode density at 100 nA
xo1     oa     iin    vss    vss   sky130_fd_pr__nfet_01v8      w=4    l=20   ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 80 um2 for matching
xo2     oa     iin    vss    vss   sky130_fd_pr__nfet_01v8      w=4    l=20   ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 80 um2 for matching

* antenna tie-downs
xtnc    vss    nc                  sky130_fd_pr__diode_pw2nd_05v5  area=0.2025  perim=1.8                                ; antenna tie-down, the net reaches only gates inside the block
xtpbd   vss    pbd                 sky130_fd_pr__diode_pw2nd_05v5  area=0.2025  perim=1.8                                ; antenna tie-down, the net reaches only gates inside the block
xtpcl   vss    pcl                 sky130_fd_pr__diode_pw2nd_05v5  area=0.2025  perim=1.8                                ; antenna tie-down, the net reaches only gates inside the block

.ends input_mirror
