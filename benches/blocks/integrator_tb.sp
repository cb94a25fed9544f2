integrator block testbench
* ----------------------------------------------------------------------------
* integrator_tb.sp    one integrator on ideal bias, steering and reference
* ----------------------------------------------------------------------------

* The slow and fast corners are run with the .lib section, .temp and
* vsupply changed (ss, 0 C, 1.62 V and ff, 70 C, 1.98 V) and vrefdc set to
* the ref level of the tuning block at that corner.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option num_threads=1
.include ../../cells/integrator.spice

.param vsupply = 1.8
.param vrefdc  = 0.984
.param vsteer  = 0
.param vswing  = 0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* The stand-ins run from their own supply, so i(vdd) is the integrator's own.
vdd     vdd     0       {vsupply}
vbias   vbias   0       {vsupply}

* ----------------------------------------------------------------------------
* Bias line stand-ins
* ----------------------------------------------------------------------------

* pb and pc, unit drain held 0.2 V below the supply
xpbd    pb      pb      vbias   vbias   sky130_fd_pr__pfet_01v8  w=1   l=20
ipb     pb      0       20n
vpcs    vbias   pcs     0.2
xpcd    pc      pc      pcs     vbias   sky130_fd_pr__pfet_01v8  w=1   l=2
ipc     pc      0       20n

* nb and nc, unit drain held 0.2 V above vss
xnbd    nb      nb      0       0       sky130_fd_pr__nfet_01v8  w=2   l=20
inb     vbias   nb      50n
vncs    ncs     0       0.2
xncd    nc      nc      ncs     0       sky130_fd_pr__nfet_01v8  w=2   l=2
inc     vbias   nc      50n

* ----------------------------------------------------------------------------
* Steering lines and reference
* ----------------------------------------------------------------------------

* va from an M4 replica at 40 nA on a 0.13 V T level, vb below it by vsteer
vtlev   tlev    0       0.13
xvad    va      va      tlev    0       sky130_fd_pr__nfet_01v8  w=10  l=4
iva     vbias   va      40n
vsteer  va      vb      {vsteer}

vref    ref     0       {vrefdc}

* cap driven through rdrive, which is shorted for the DC and transient runs
vcap    drive   ref     dc 0  sin(0 {vswing} 1k)
rdrive  drive   cap     1
ccap    cap     0       80p
icap    0       cap     dc 0  ac 1

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

vout    out     0       1.0
xi      vdd  0  cap  out  ref  va  vb  pb  pc  nb  nc  integrator

* The operating-point search can land on a false solution with E below
* vss, so the E nodes and the follower drains get a starting guess.
.nodeset v(xi.ecap)=0.45  v(xi.eref)=0.45  v(xi.xsignal.x)=1.0  v(xi.xreference.x)=1.0

.control
set wr_singlescale
option numdgt=6
save all @m.xi.xsignal.xm4.msky130_fd_pr__nfet_01v8[id] @m.xi.xsignal.xm5.msky130_fd_pr__nfet_01v8[id]

* ----------------------------------------------------------------------------
* Operating point and transconductance at the three settings
* ----------------------------------------------------------------------------

let ut = 8.617333e-5 * (27 + 273.15)
foreach steer -0.0480 0 0.0480
  alterparam vsteer = $steer
  reset
  op
  echo "setting Va-Vb $steer V"
  print v(xi.ecap) v(xi.eref) v(xi.xsignal.x) v(xi.xreference.x) v(xi.xsignal.g2) v(xi.xsignal.t) v(xi.xsignal.d5) v(xi.mirror) v(va) v(vb)
  print i(vout) i(vdd)
  let ratio = @m.xi.xsignal.xm5.msky130_fd_pr__nfet_01v8[id] / @m.xi.xsignal.xm4.msky130_fd_pr__nfet_01v8[id]
  print ratio

  dc vcap -0.135 0.135 0.0135
  let g  = (i(vout)[11] - i(vout)[9]) / 0.027
  let kf = (v(xi.ecap)[11] - v(xi.ecap)[9]) / 0.027
  let headroom_x = v(xi.xsignal.x)[20] - v(xi.ecap)[20]
  let headroom_t = v(xi.ecap)[0] - v(xi.xsignal.t)[0]
  print g kf headroom_x headroom_t
end

* ----------------------------------------------------------------------------
* Linearity at the 0.316 setting
* ----------------------------------------------------------------------------

alterparam vsteer = -0.0480
alterparam vswing = 0.135
reset
tran 2u 3m
fourier 1k i(vout)

* ----------------------------------------------------------------------------
* Unity-gain frequency on 80 pF at the unity setting
* ----------------------------------------------------------------------------

alterparam vsteer = 0
alterparam vswing = 0
reset
alter rdrive = 1e12
ac dec 50 10 100k
let gain = mag(i(vout))
meas ac funity when gain=1
.endc

.end
