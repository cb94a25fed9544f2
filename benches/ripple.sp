* ripple bench, 20 mV supply ripple against full-scale output
.include fixture.spice
.include staircase.spice

vsup   vsupply  0     dc {vdd}  ac 0.02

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
wrdata ripple_tran.txt i(vprobe) v(env)

* ripple at the output, input idle
* one run a frequency: a two-point linear sweep here dropped its last point
ac lin 1 1k 1k
wrdata ripple_1k.txt i(vprobe)
ac lin 1 100k 100k
wrdata ripple_100k.txt i(vprobe)
.endc
.end
