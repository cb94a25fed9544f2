divider operating points written as ASCII rawfiles
* ----------------------------------------------------------------------------
* divider_op.sp    source of the operating-point test inputs
* ----------------------------------------------------------------------------

* The operating-point tests run this deck and read divider_op.raw and
* pushed_op.raw, which it writes into their own folder
vdd   vdd  0    1.8
r1    vdd  mid  1k
r2    mid  0    2k
vm    mid  tap  0
r3    tap  0    1meg
ipush 0    hot  dc 0
rhot  hot  0    1meg

.control
set num_threads=1
set filetype=ascii
op
write divider_op.raw
alter ipush dc = 5u
op
write pushed_op.raw
.endc

.end
