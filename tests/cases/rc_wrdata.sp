rc low-pass written with wrdata
* ----------------------------------------------------------------------------
* rc_wrdata.sp    source of the wrdata test inputs
* ----------------------------------------------------------------------------

vin   in   0  dc 0 ac 1 sin(0 1 1k)
r1    in   out  1k
c1    out  0    100n

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 50u 0.5m
wrdata rc_tran.txt v(in) v(out) i(vin)
ac dec 4 10 100k
wrdata rc_ac.txt v(out) v(in)
.endc

.end
