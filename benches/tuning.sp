* tuning bench, cutoff at the 100, 320 and 1000 Hz settings
.include fixture.spice

vsup   vsupply  0    {vdd}
isig   0        iin  dc 0  ac 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* 100 Hz setting
alterparam setting = 100
reset
ac dec 40 5 50k
wrdata tuning_100.txt i(vprobe)

* 320 Hz setting
alterparam setting = 320
reset
ac dec 40 5 50k
wrdata tuning_320.txt i(vprobe)

* 1000 Hz setting
alterparam setting = 1000
reset
ac dec 40 5 50k
wrdata tuning_1000.txt i(vprobe)
.endc
.end
