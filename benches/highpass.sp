* highpass bench, drift tone and DC step stripped from a 1 kHz tone
.include fixture.spice

vsup   vsupply  0     {vdd}

* 10 nA at 1 kHz and at 25 Hz with a 2 nA DC step, all from 2 ms
vgate  gate     0     pwl(0 0  2m 0  2.001m 1)
btones 0        iin   i = v(gate) * (10n * sin(2 * pi * 1000 * (time - 2m))
+                                 + 10n * sin(2 * pi * 25 * (time - 2m)) + 2n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* op first, since the transient's own operating-point search can settle
* on a false solution of the kit's poly resistor, and it starts from this
op
set filetype=ascii
write op_320.raw
tran 5u 82m 0 10u
wrdata highpass_tran.txt i(vprobe)
.endc
.end
