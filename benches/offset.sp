* offset bench, idle output against full scale, and integrator A's DC margin
.include fixture.spice
.include staircase.spice

vsup   vsupply  0     pwl(0 {vstart}  10u {vdd})
.param vstart = {vdd}
istep  0        iin   pwl(0 0  16m 0  16.1m {step}  1 {step})
itone  0        iin   sin(0 {tonea} 1k 12m)
.param step = 0
.param tonea = 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* idle output and full scale at the 320 Hz setting
* op first, since the transient's own operating-point search can settle
* on a false solution of the kit's poly resistor, and it starts from this
op
set filetype=ascii
write op_320.raw
tran 2u 33m 0 5u
wrdata offset_tran.txt i(vprobe) v(env)

* DC that integrator A can still absorb at the 100 Hz setting. A DC step
* beyond A's reach leaves the output moved by the part that A cannot take.
* These runs start from a supply ramp, as the chip does, because the
* operating-point search at this setting settled on a false solution of
* the degeneration resistor in one sample.
alterparam setting = 100
alterparam tone = 0
alterparam vstart = 0
alterparam step = 48n
reset
tran 10u 30m 0 40u uic
wrdata offset_step_pos.txt i(vprobe)
alterparam step = -48n
reset
tran 10u 30m 0 40u uic
wrdata offset_step_neg.txt i(vprobe)

* integrator A's share of the signal, from a 1 kHz tone
alterparam step = 0
alterparam tonea = 10n
reset
tran 5u 24m 0 10u uic
wrdata offset_tone.txt i(vprobe)
.endc
.end
