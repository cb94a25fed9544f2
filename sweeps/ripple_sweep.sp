* ripple sweep bench, 20 mV supply ripple from 10 Hz to 10 MHz, input idle
.include ../benches/fixture.spice

vsup   vsupply  0     dc {vdd}  ac 0.02

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* operating point, checked against the rails by the post
op
set filetype=ascii
write op_320.raw

ac dec 5 10 10meg
wrdata ripple_sweep.txt i(vprobe)
.endc
.end
