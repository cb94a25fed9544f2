highpass filter model at the three tuning settings, typical card
* ----------------------------------------------------------------------------
* highpass_tb.sp    the model with its pins, sources and load
* ----------------------------------------------------------------------------

* Run from the project's root after make model: ngspice -b model/highpass_tb.sp

* model and its typical card; the resistor coefficients stay at zero, as
* in the agreement with the transistors
.include model/cards/highpass_tt.spice
.param hp_tc1 = 0
.param hp_tc2 = 0
.include model/highpass_model.spice

* supply through its source impedance
vsupply  vsupply  0        1.8
rsupply  vsupply  vdd      1

* reference and input currents, each with a 1 GOhm, 1.5 pF source and pad
iref     0        iref     dc 100n
rrefpad  iref     0        1g
crefpad  iref     0        1.5p
iin      0        iin      dc 0  ac 1
rinpad   iin      0        1g
cinpad   iin      0        1.5p

* Tuning current, the PTAT voltage of each setting at 300 K across a
* resistor matched to Rf (hp_rbench), into a pin with the same pad.
.csparam vtune_100  = -0.0469
.csparam vtune_320  = 0.0005
.csparam vtune_1000 = 0.0488
.csparam rbench     = {hp_rbench}
itune    0        itune    dc 0
ritunepad itune   0        1g
citunepad itune   0        1.5p

* output into the fixed 0.9 V node; i(vprobe) is the output current
vprobe   iout     vo       0
vload    vo       0        0.9

nfilter  vdd  0  iin  iout  iref  itune  highpass_model

.control
pre_osdi build/model/highpass.osdi
set num_threads=1

* A failed meas keeps its old value, so each edge starts at -1.
foreach setting 100 320 1000
  let current = vtune_{$setting} / rbench
  alter itune dc = $&current
  ac dec 100 1 100k
  let gain  = mag(i(vprobe))
  let level = vecmax(gain) / sqrt(2)
  let edge  = -1
  meas ac edge when gain = $&level > /dev/null
  if edge > 0
    echo "fc_{$setting}_hz = $&edge"
  else
    echo "error: no cutoff at the $setting Hz setting"
  end
end
.endc

.end
