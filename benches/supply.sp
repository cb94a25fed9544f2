* supply bench, idle supply current at the 1000 Hz setting
.include fixture.spice

vsup   vsupply  0     {vdd}

.control
set num_threads=1
alterparam setting = 1000
reset
option numdgt=7
* op first, since the transient's own operating-point search can settle
* on a false solution of the kit's poly resistor, and it starts from this
op
set filetype=ascii
write op_1000.raw
tran 5u 3m 0 20u
meas tran idd avg i(vsup) from=2m to=3m
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
