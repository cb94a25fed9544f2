* ----------------------------------------------------------------------------
* mirrors_bench.inc    bias tree and mirrors, circuit and measurements
* ----------------------------------------------------------------------------

.option num_threads=1
.include ../../cells/bias_tree.spice
.include ../../cells/input_mirror.spice
.include ../../cells/output_mirror.spice

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

vtree   vddt   0      dc {supply}  ac 20m
vin     vddi   0      dc {supply}  ac 20m
vout    vddo   0      dc {supply}  ac 20m
vbench  vddb   0      dc {supply}  ac 20m

iiref   0      iref   dc 100n
riref   iref   0      1g
ciref   iref   0      1.5p

xtree   vddt   0      iref   nb     nc     pb     pc     pbd    pcl    bias_tree

* ----------------------------------------------------------------------------
* Chain, input mirror into output mirror
* ----------------------------------------------------------------------------

ix      0      iin1   dc 0
rin     iin1   0      1g
cin     iin1   0      1.5p
xin1    vddi   0      iin1   s1a    nc     pbd    pcl    input_mirror
vsink   s1     s1a    dc 0
xout1   vddo   0      s1     iout1  ca1    cb1    nb     nc     pcl    output_mirror
viout1  iout1  0      dc 0.9
vca1    ca1    0      dc 1.0
vcb1    cb1    0      dc 1.0

* ----------------------------------------------------------------------------
* Output mirror alone, diode current forced
* ----------------------------------------------------------------------------

iy      s2     0      dc 100n
xout2   vddo   0      s2     iout2  ca2    cb2    nb     nc     pcl    output_mirror
viout2  iout2  0      dc 0.9
vca2    ca2    0      dc 1.0
vcb2    cb2    0      dc 1.0

* ----------------------------------------------------------------------------
* Input mirror alone, s held at the diode voltage
* ----------------------------------------------------------------------------

ix3     0      iin3   dc 0
rin3    iin3   0      1g
cin3    iin3   0      1.5p
xin3    vddi   0      iin3   s3     nc     pbd    pcl    input_mirror
es3     s3     0      s2     0      1

* ----------------------------------------------------------------------------
* Unit sources on the lines
* ----------------------------------------------------------------------------

xnu1    nu     nc     nu1    0     sky130_fd_pr__nfet_01v8      w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58
xnu2    nu1    nb     0      0     sky130_fd_pr__nfet_01v8      w=2    l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58
vnu     nu     0      dc 0.9
xpu1    pu     pc     pu1    vddb  sky130_fd_pr__pfet_01v8      w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
xpu2    pu1    pb     vddb   vddb  sky130_fd_pr__pfet_01v8      w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58
vpu     pu     0      dc 0.9

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
op

* line and node voltages
let v_iref      = v(iref)
let v_nb        = v(nb)
let v_nc        = v(nc)
let vdd_pb      = v(vddt) - v(pb)
let vdd_pc      = v(vddt) - v(pc)
let vdd_pbd     = v(vddt) - v(pbd)
let vdd_pcl     = v(vddt) - v(pcl)
let v_nb_drain  = v(nu1)
let vdd_pb_drain = v(vddb) - v(pu1)
let v_s         = v(s1)
let v_s_forced  = v(s2)
let v_iin       = v(iin1)
let v_iin_drain = v(xin1.da)
let v_sink_drain = v(xin1.oa)
let vdd_bias_drain = v(vddi) - v(xin1.bb)
let vdd_bias_source = v(vddi) - v(xin1.ba)
let vdd_copy_source = v(vddo) - v(xout2.xo1.a)
let vdd_copy_drain = v(vddo) - v(xout2.xo1.b)
let vdd_diode_drain = v(vddo) - v(xout2.xd1.b)
print v_iref v_nb v_nc vdd_pb vdd_pc vdd_pbd vdd_pcl v_nb_drain vdd_pb_drain
print v_s v_s_forced v_iin v_iin_drain v_sink_drain vdd_bias_drain vdd_bias_source
print vdd_copy_source vdd_copy_drain vdd_diode_drain

* supply current
let idd_tree_na   = -i(vtree)*1e9
let idd_input_na  = -i(vin)*1e9/2
let idd_output_na = -i(vout)*1e9/2
print idd_tree_na idd_input_na idd_output_na

* unit currents
let i_nb_unit_na = i(vnu)*1e9
let i_pb_unit_na = -i(vpu)*1e9
print i_nb_unit_na i_pb_unit_na

* chain at x = 0
let i_sink_s_na = i(vsink)*1e9
let chain_iout_na = -i(viout1)*1e9
let chain_ca_na = -i(vca1)*1e9
let chain_cb_na = -i(vcb1)*1e9
print i_sink_s_na chain_iout_na chain_ca_na chain_cb_na

* forced diode at 100 nA
let copy_iout_na = @m.xout2.xo1.xc.msky130_fd_pr__pfet_01v8_lvt[id]*1e9 + @m.xout2.xo2.xc.msky130_fd_pr__pfet_01v8_lvt[id]*1e9
print copy_iout_na
.endc
