model tone at 1 kHz for distortion
* ----------------------------------------------------------------------------
* tone.sp    transient of a 1 kHz input tone of peak level
* ----------------------------------------------------------------------------

.include run.spice
.include fixture.spice

* tone of peak level (A)
iin      0        iin    dc 0 sin(0 {level} 1k)

* tight tolerances because the THD at the lowest level is near 1e-5
.options reltol=1e-6 abstol=1e-17 vntol=1e-10

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
pre_osdi highpass.osdi

tran 1u 30m 0 1u
wrdata tone.dat i(vprobe)
.endc

.end
