highpass model cutoff at the three tuning settings
* ----------------------------------------------------------------------------
* model_tb.sp    Verilog-A model cutoff over the tuning range
* ----------------------------------------------------------------------------

* supplies and bias
vdd    vdd    0      1.8
vout   iout   0      0.9
iref   0      iref   dc 100n
itune  0      itune  dc 0

* unit signal current into the input
iin    0      iin    dc 0 ac 1

* filter under test
nfilter  vdd 0 iin iout iref itune  highpass_model
.model highpass_model highpass

* tuning settings are defined at 300 K
.temp 26.85

.control
pre_osdi build/model/highpass.osdi
set num_threads=1

* tuning currents from Va - Vb = -itune rf
let thermal_voltage = 1.380649e-23 * 300 / 1.602176634e-19
let slope           = 1.4
let rf              = 1.04e6
let itune_100       = -slope * thermal_voltage * ln(3.2) / rf
let itune_320       = 0
let itune_1000      = slope * thermal_voltage * ln(3.125) / rf

* A failed meas keeps the old value, so every search starts from -1 and
* only a positive result is printed as a figure.
let fc_100   = -1
let fc_320   = -1
let fc_1000  = -1

* 100 Hz setting
alter itune dc = $&itune_100
ac dec 100 1 100k
let gain  = mag(i(vout))
let level = vecmax(gain) / sqrt(2)
let edge  = -1
meas ac edge when gain = $&level > /dev/null
let fc_100 = edge

* 320 Hz setting
alter itune dc = $&itune_320
ac dec 100 1 100k
let gain  = mag(i(vout))
let level = vecmax(gain) / sqrt(2)
let edge  = -1
meas ac edge when gain = $&level > /dev/null
let fc_320 = edge

* 1000 Hz setting
alter itune dc = $&itune_1000
ac dec 100 1 100k
let gain  = mag(i(vout))
let level = vecmax(gain) / sqrt(2)
let edge  = -1
meas ac edge when gain = $&level > /dev/null
let fc_1000 = edge

* figures
if fc_100 > 0
  echo "fc_100_hz = $&fc_100"
else
  echo "error: no cutoff found at the 100 Hz setting"
end
if fc_320 > 0
  echo "fc_320_hz = $&fc_320"
else
  echo "error: no cutoff found at the 320 Hz setting"
end
if fc_1000 > 0
  echo "fc_1000_hz = $&fc_1000"
else
  echo "error: no cutoff found at the 1000 Hz setting"
end
if (fc_100 > 0) & (fc_1000 > 0)
  let ratio = fc_1000 / fc_100
  echo "ratio = $&ratio"
end
.endc

.end
