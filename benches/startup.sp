* startup bench, supply ramp to a settled output that passes a tone
.include fixture.spice

vsup   vsupply  0     pwl(0 0  10u {vdd})

* 10 nA at 4 kHz once the output should have settled, at the row's 20 ms
itone  0        iin   sin(0 10n 4k 20m)

* Damped trapezoidal integration, since plain trapezoidal steps rang by
* 2 nA at half the step rate in the idle output, and Gear integration
* stopped on a too small time step in a start into the dead state
.option xmu=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

foreach setting 100 320 1000
  alterparam setting = $setting
  reset
  tran 2u 24m 0 4u uic
  wrdata startup_{$setting}.txt i(vprobe)
end
.endc
.end
