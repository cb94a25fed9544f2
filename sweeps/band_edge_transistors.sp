* band edge bench on transistors, response up to 10 MHz at the 320 Hz setting
.include ../benches/fixture.spice

vsup   vsupply  0    {vdd}
isig   0        iin  dc 0  ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* operating point, checked against the rails by the post
op
set filetype=ascii
write op_320.raw

ac dec 40 10 10meg
wrdata band_edge.txt i(vprobe)
.endc
.end
