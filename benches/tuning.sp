* tuning bench, cutoff at the 100, 320 and 1000 Hz settings
.include fixture.spice

vsup   vsupply  0    {vdd}
isig   0        iin  dc 0  ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* Each AC analysis follows an op whose node voltages the post checks
* against the rails, to refuse a false solution of the poly resistors.

* 100 Hz setting
alterparam setting = 100
reset
op
set filetype=ascii
write op_100.raw
ac dec 40 5 50k
wrdata tuning_100.txt i(vprobe)

* 320 Hz setting
alterparam setting = 320
reset
op
set filetype=ascii
write op_320.raw
ac dec 40 5 50k
wrdata tuning_320.txt i(vprobe)

* 1000 Hz setting
alterparam setting = 1000
reset
op
set filetype=ascii
write op_1000.raw
ac dec 40 5 50k
wrdata tuning_1000.txt i(vprobe)
.endc
.end
