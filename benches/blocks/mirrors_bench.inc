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

iiref   0      nb     dc 100n
riref   nb     0      1g
ciref   nb     0      1.5p

xtree   vddt   0      nb     nc     pb     pc     pbd    pcl    bias_tree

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
let v_iref      = v(nb)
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
let i_nb_unit_na = -i(vnu)*1e9
let i_pb_unit_na = i(vpu)*1e9
print i_nb_unit_na i_pb_unit_na

* chain at x = 0
let i_sink_s_na   = i(vsink)*1e9
let chain_iout_na = i(viout1)*1e9
let chain_ca_na   = i(vca1)*1e9
let chain_cb_na   = i(vcb1)*1e9
print i_sink_s_na chain_iout_na chain_ca_na chain_cb_na

* copies and sinks, diode at 100 nA
let copy_iout_na = (@m.xout2.xo1.xc.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xout2.xo2.xc.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
let copy_ca_na   = (@m.xout2.xa1.xc.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xout2.xa2.xc.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
let copy_cb_na   = @m.xout2.xb1.xc.msky130_fd_pr__pfet_01v8_lvt[id]*1e9
let sink_iout_na = (@m.xout2.xoc1.msky130_fd_pr__nfet_01v8[id] + @m.xout2.xoc2.msky130_fd_pr__nfet_01v8[id])*1e9
let sink_ca_na   = (@m.xout2.xac1.msky130_fd_pr__nfet_01v8[id] + @m.xout2.xac2.msky130_fd_pr__nfet_01v8[id])*1e9
let sink_cb_na   = @m.xout2.xbc1.msky130_fd_pr__nfet_01v8[id]*1e9
let out_iout_na  = i(viout2)*1e9
let out_ca_na    = i(vca2)*1e9
let out_cb_na    = i(vcb2)*1e9
print copy_iout_na copy_ca_na copy_cb_na sink_iout_na sink_ca_na sink_cb_na
print out_iout_na out_ca_na out_cb_na
let i_sink_s_forced_na = -i(es3)*1e9
print i_sink_s_forced_na

* capacitor nodes low and high
alter vca2 dc = 0.865
alter vcb2 dc = 0.865
op
let copy_ca_low_na = (@m.xout2.xa1.xc.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xout2.xa2.xc.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
let copy_cb_low_na = @m.xout2.xb1.xc.msky130_fd_pr__pfet_01v8_lvt[id]*1e9
let sink_ca_low_na = (@m.xout2.xac1.msky130_fd_pr__nfet_01v8[id] + @m.xout2.xac2.msky130_fd_pr__nfet_01v8[id])*1e9
let sink_cb_low_na = @m.xout2.xbc1.msky130_fd_pr__nfet_01v8[id]*1e9
let out_ca_low_na  = i(vca2)*1e9
let out_cb_low_na  = i(vcb2)*1e9
print copy_ca_low_na copy_cb_low_na sink_ca_low_na sink_cb_low_na out_ca_low_na out_cb_low_na
alter vca2 dc = 1.135
alter vcb2 dc = 1.135
op
let copy_ca_high_na = (@m.xout2.xa1.xc.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xout2.xa2.xc.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
let copy_cb_high_na = @m.xout2.xb1.xc.msky130_fd_pr__pfet_01v8_lvt[id]*1e9
let sink_ca_high_na = (@m.xout2.xac1.msky130_fd_pr__nfet_01v8[id] + @m.xout2.xac2.msky130_fd_pr__nfet_01v8[id])*1e9
let sink_cb_high_na = @m.xout2.xbc1.msky130_fd_pr__nfet_01v8[id]*1e9
let out_ca_high_na  = i(vca2)*1e9
let out_cb_high_na  = i(vcb2)*1e9
print copy_ca_high_na copy_cb_high_na sink_ca_high_na sink_cb_high_na out_ca_high_na out_cb_high_na
alter vca2 dc = 1.0
alter vcb2 dc = 1.0

* copy ratios, diode from 40 to 160 nA
save viout2#branch vca2#branch vcb2#branch v(s2)
dc iy 40n 160n 10n
let n_mid = 6
let ratio_iout = (i(viout2)[n_mid+1] - i(viout2)[n_mid-1])/20n
let ratio_ca   = (i(vca2)[n_mid+1] - i(vca2)[n_mid-1])/20n
let ratio_cb   = (i(vcb2)[n_mid+1] - i(vcb2)[n_mid-1])/20n
let out_iout_40_na  = i(viout2)[0]*1e9
let out_iout_160_na = i(viout2)[12]*1e9
let v_s_40  = v(s2)[0]
let v_s_160 = v(s2)[12]
print ratio_iout ratio_ca ratio_cb out_iout_40_na out_iout_160_na v_s_40 v_s_160

* input mirror ratio and linearity, x from -60 to 60 nA
save es3#branch viout1#branch v(s1)
dc ix3 -60n 60n 10n
let x       = vector(13)*10n - 60n
let y       = -i(es3)
let x_mean  = mean(x)
let y_mean  = mean(y)
let slope   = mean((x - x_mean)*(y - y_mean))/mean((x - x_mean)*(x - x_mean))
let input_ratio = slope
let input_nonlinearity_na = vecmax(abs(y - y_mean - slope*(x - x_mean)))*1e9
print input_ratio input_nonlinearity_na

* chain ratio and linearity
dc ix -60n 60n 10n
let x       = vector(13)*10n - 60n
let y       = i(viout1)
let x_mean  = mean(x)
let y_mean  = mean(y)
let slope   = mean((x - x_mean)*(y - y_mean))/mean((x - x_mean)*(x - x_mean))
let chain_ratio = slope
let chain_nonlinearity_na = vecmax(abs(y - y_mean - slope*(x - x_mean)))*1e9
let v_s_low  = vecmin(v(s1))
let v_s_high = vecmax(v(s1))
print chain_ratio chain_nonlinearity_na v_s_low v_s_high

* supply ripple, 20 mV
save viout1#branch vca1#branch vcb1#branch vnu#branch vpu#branch nb nc pb pc pbd pcl vddt
ac lin 1 1k 1k
let ripple_iout_1k_pa = mag(i(viout1))*1e12
let ripple_ca_1k_pa   = mag(i(vca1))*1e12
let ripple_cb_1k_pa   = mag(i(vcb1))*1e12
let ripple_nb_unit_1k_pa = mag(i(vnu))*1e12
let ripple_pb_unit_1k_pa = mag(i(vpu))*1e12
let ripple_nb_line_1k_uv = mag(v(nb))*1e6
let ripple_nc_line_1k_uv = mag(v(nc))*1e6
let ripple_pb_line_1k_uv = mag(v(vddt) - v(pb))*1e6
let ripple_pc_line_1k_uv = mag(v(vddt) - v(pc))*1e6
let ripple_pbd_line_1k_uv = mag(v(vddt) - v(pbd))*1e6
let ripple_pcl_line_1k_uv = mag(v(vddt) - v(pcl))*1e6
print ripple_iout_1k_pa ripple_ca_1k_pa ripple_cb_1k_pa ripple_nb_unit_1k_pa ripple_pb_unit_1k_pa
print ripple_nb_line_1k_uv ripple_nc_line_1k_uv ripple_pb_line_1k_uv ripple_pc_line_1k_uv ripple_pbd_line_1k_uv ripple_pcl_line_1k_uv
ac lin 1 100k 100k
let ripple_iout_100k_pa = mag(i(viout1))*1e12
let ripple_ca_100k_pa   = mag(i(vca1))*1e12
let ripple_cb_100k_pa   = mag(i(vcb1))*1e12
let ripple_nb_unit_100k_pa = mag(i(vnu))*1e12
let ripple_pb_unit_100k_pa = mag(i(vpu))*1e12
let ripple_nb_line_100k_uv = mag(v(nb))*1e6
let ripple_nc_line_100k_uv = mag(v(nc))*1e6
let ripple_pb_line_100k_uv = mag(v(vddt) - v(pb))*1e6
let ripple_pc_line_100k_uv = mag(v(vddt) - v(pc))*1e6
let ripple_pbd_line_100k_uv = mag(v(vddt) - v(pbd))*1e6
let ripple_pcl_line_100k_uv = mag(v(vddt) - v(pcl))*1e6
print ripple_iout_100k_pa ripple_ca_100k_pa ripple_cb_100k_pa ripple_nb_unit_100k_pa ripple_pb_unit_100k_pa
print ripple_nb_line_100k_uv ripple_nc_line_100k_uv ripple_pb_line_100k_uv ripple_pc_line_100k_uv ripple_pbd_line_100k_uv ripple_pcl_line_100k_uv
.endc
