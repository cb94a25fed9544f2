model slow input ramp for the stripped DC
* ----------------------------------------------------------------------------
* ramp.sp    input current ramp from zero to ramp_end over ramp_time
* ----------------------------------------------------------------------------

.include run.spice
.include fixture.spice

* input ramp and its sense, slow against the lowest cutoff
.param ramp_time = 20
iin      0        ramp   dc 0 pwl(0 0 {ramp_time} {ramp_end})
vin      ramp     iin    0

* Gear integration, because the steps are far longer than the filter's own
* time constants and trapezoidal steps would ring.
.options method=gear reltol=1e-5 abstol=1e-15

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
pre_osdi highpass.osdi

tran 1m 20 0 1m
wrdata ramp.dat i(vin) i(vprobe)
.endc

.end
