model with its supply low and its reference off, typical card
* ----------------------------------------------------------------------------
* model_pins.sp    passband gain and supply current in three states
* ----------------------------------------------------------------------------

.include model/cards/highpass_tt.spice
.param hp_tc1 = 0
.param hp_tc2 = 0
.include model/highpass_model.spice
.csparam f_pass     = {10 * hp_fc_320}
.csparam vsupply_dc = 1.8

vsupply  vsupply  0        1.8
rsupply  vsupply  vdd      1
iref     0        iref     dc 100n
rrefpad  iref     0        1g
crefpad  iref     0        1.5p
iin      0        iin      dc 0  ac 1
rinpad   iin      0        1g
cinpad   iin      0        1.5p
itune    0        itune    dc 0
ritunepad itune   0        1g
citunepad itune   0        1.5p
vprobe   iout     vo       0
vload    vo       0        0.9

nfilter  vdd  0  iin  iout  iref  itune  highpass_model

.control
pre_osdi build/model/highpass.osdi
set num_threads=1

* normal operation, then the supply low, then the reference off
foreach state on supply_low reference_off
  op
  let supply = -i(vsupply)
  let output = i(vprobe)
  echo "$state supply_current $&supply"
  echo "$state output_current $&output"
  ac lin 1 $&f_pass $&f_pass
  let gain_real = real(i(vprobe))
  let gain_imag = imag(i(vprobe))
  echo "$state gain $&gain_real $&gain_imag"
  if vsupply_dc > 0
    alter vsupply dc = 0
    let vsupply_dc = 0
  else
    alter vsupply dc = 1.8
    alter iref dc = 0
  end
end
.endc

.end
