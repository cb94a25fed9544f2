* startup bench, supply ramp to a settled output at the 100 Hz setting
.include fixture.spice

vsup   vsupply  0     pwl(0 0  10u {vdd})

.control
set num_threads=1
alterparam setting = 100
reset
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 5u 30m 0 20u uic
wrdata startup_tran.txt i(vprobe)
.endc
.end
