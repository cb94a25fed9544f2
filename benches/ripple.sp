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
tran 2u 33m 0 5u
wrdata ripple_tran.txt i(vprobe) v(env)

* ripple at the output, input idle
ac lin 2 1k 100k
wrdata ripple_ac.txt i(vprobe)
.endc
.end
