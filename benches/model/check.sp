model bench, Verilog-A model at the three settings
* ----------------------------------------------------------------------------
* check.sp    cutoffs and noise of the model from its block testbenches
* ----------------------------------------------------------------------------

* The model sits in the filter's own pins and tuning source, so the bench's
* matched resistor is the kit's device at this corner. The resistor
* coefficient is left at zero here, because ngspice drops it on the
* transistor side too.

.include ../settings.spice
.include model_parameters.spice
.param hp_tc1 = 0
.param hp_tc2 = 0
.include ../../model/highpass_model.spice

vsup     vsupply  0       {vdd}
.include ../pins.spice
.include ../matched_resistor.spice
isig     0        iin     dc 0  ac 1

nfilter  vdd  0  iin  iout  iref  itune  highpass_model
hnoise   nout     0       vprobe  1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

alterparam setting = 100
reset
ac dec 40 5 50k
wrdata check_100.txt i(vprobe)

alterparam setting = 320
reset
ac dec 40 5 50k
wrdata check_320.txt i(vprobe)

alterparam setting = 1000
reset
ac dec 40 5 50k
wrdata check_1000.txt i(vprobe)

* output noise at the 320 Hz setting, on the transistors' grid; the
* spectrum plot comes just before the integrated one
alterparam setting = 320
reset
noise v(nout) isig dec 20 20 20k
setplot previous
wrdata check_noise.txt onoise_spectrum
.endc
.end
