* dynamic bench, full scale from a tone staircase and output noise
.include fixture.spice
.include staircase.spice
.include noise_twins.spice

vsup   vsupply  0     {vdd}
isig   0        iin   dc 0  ac 1
hnoise nout     0     vprobe  1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* full scale
* op first, since the transient's own operating-point search can settle
* on a false solution of the kit's poly resistor, and it starts from this
op
set filetype=ascii
write op_320.raw
tran 2u 33m 0 5u
wrdata dynamic_tran.txt i(vprobe) v(env) v(xdut.xcore_xinta_ecap)

* output noise, resistor thermal noise added by its twins
noise v(nout) isig dec 40 20 20k
setplot noise1
wrdata dynamic_noise.txt onoise_spectrum
.endc
.end
