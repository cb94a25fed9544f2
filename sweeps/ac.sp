model response from 1 Hz to 10 MHz
* ----------------------------------------------------------------------------
* ac.sp    small-signal response of the model, iin to iout
* ----------------------------------------------------------------------------

.include run.spice
.include fixture.spice

* unit signal current into the input
iin      0        iin    dc 0 ac 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
pre_osdi highpass.osdi

ac dec 100 1 10meg
wrdata ac.dat i(vprobe)
.endc

.end
