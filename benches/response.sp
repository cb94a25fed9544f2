* response bench, passband gain and stopband attenuation at the 320 Hz setting
.include fixture.spice

vsup   vsupply  0    {vdd}
isig   0        iin  dc 0  ac 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
ac dec 80 5 50k
wrdata response.txt i(vprobe)
.endc
.end
