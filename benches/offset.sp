* offset bench, idle output against full scale, and integrator A's DC margin
.include fixture.spice
.include staircase.spice

vsup   vsupply  0     {vdd}
idc    0        iin   dc 0  ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* idle output and full scale at the 320 Hz setting
tran 2u 33m 0 5u
wrdata offset_tran.txt i(vprobe) v(env)

* DC that integrator A can still absorb at the 100 Hz setting
alterparam setting = 100
reset
dc idc -40n 40n 1n
wrdata offset_dc.txt i(vprobe)
ac dec 10 1k 1k
wrdata offset_ac.txt i(vprobe)
.endc
.end
