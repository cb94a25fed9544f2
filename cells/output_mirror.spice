* ----------------------------------------------------------------------------
* output_mirror.spice    low-threshold output mirror, copies of s, NMOS sinks
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Copy unit, 50 nA
* ----------------------------------------------------------------------------

.subckt output_mirror_unit vdd vss s pcl out
xr      vdd    a      vss          sky130_fd_pr__res_xhigh_po   w=0.35 l=270                                          ; 2 MOhm, 0.1 V degeneration at 50 nA
xdc     vss    a                   sky130_fd_pr__diode_pw2nd_05v5  area=1  perim=4                                       ; keeps the node above vss - 0.6 V, out of the resistor model's false solution
xm      b      s      a      vdd   sky130_fd_pr__pfet_01v8_lvt  w=5    l=20   ad=1.45   as=1.45   pd=10.58  ps=10.58  ; 100 um2, degenerated for matching
xc      out    pcl    b      vdd   sky130_fd_pr__pfet_01v8_lvt  w=5    l=2    ad=1.45   as=1.45   pd=10.58  ps=10.58  ; low-threshold cascode, 50 nA
.ends output_mirror_unit

* ----------------------------------------------------------------------------
* Output mirror
* ----------------------------------------------------------------------------

.subckt output_mirror vdd vss s iout ca cb nb nc pcl

* diode on s
xd1     vdd    vss    s      pcl    s      output_mirror_unit
xd2     vdd    vss    s      pcl    s      output_mirror_unit

* copies
xo1     vdd    vss    s      pcl    iout   output_mirror_unit
xo2     vdd    vss    s      pcl    iout   output_mirror_unit
xa1     vdd    vss    s      pcl    ca     output_mirror_unit
xa2     vdd    vss    s      pcl    ca     output_mirror_unit
xb1     vdd    vss    s      pcl    cb     output_mirror_unit

* sinks
xoc1    iout   nc     on1    vss   sky130_fd_pr__nfet_01v8      w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; cascode unit
xos1    on1    nb     vss    vss   sky130_fd_pr__nfet_01v8      w=2    l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   ; nb unit, 50 nA
xoc2    iout   nc     on2    vss   sky130_fd_pr__nfet_01v8      w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; cascode unit
xos2    on2    nb     vss    vss   sky130_fd_pr__nfet_01v8      w=2    l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   ; nb unit, 50 nA
xac1    ca     nc     an1    vss   sky130_fd_pr__nfet_01v8      w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; cascode unit
xas1    an1    nb     vss    vss   sky130_fd_pr__nfet_01v8      w=2    l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   ; nb unit, 50 nA
xac2    ca     nc     an2    vss   sky130_fd_pr__nfet_01v8      w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; cascode unit
xas2    an2    nb     vss    vss   sky130_fd_pr__nfet_01v8      w=2    l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   ; nb unit, 50 nA
xbc1    cb     nc     bn1    vss   sky130_fd_pr__nfet_01v8      w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; cascode unit
xbs1    bn1    nb     vss    vss   sky130_fd_pr__nfet_01v8      w=2    l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58   ; nb unit, 50 nA

.ends output_mirror
