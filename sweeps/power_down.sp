* power-down bench, wake-up from the off state and tuning current held while off
.include ../benches/settings.spice
.include ../benches/pins.spice
.include ../benches/matched_resistor.spice

xdut     vdd      0      iin   iout  iref  itune  highpass

vsup     vsupply  0      {vdd}

* The reference and the tuning current stay with the pins' own sources and
* pads. Each is held off by a source that takes it back until its enable
* rises with a real edge.
vrefon   refon    0      pwl(0 0  {wake_at} 0  {wake_at + edge} 1)
vtuneon  tuneon   0      pwl(0 {tune_held}  {wake_at} {tune_held}  {wake_at + edge} 1)
brefoff  iref     0      i = {iref} * (1 - v(refon))
btuneoff itune    0      i = i(vpm) * (1 - v(tuneon))

* 10 nA at 4 kHz once the filter should be working again
itone    0        iin    sin(0 10n 4k {wake_at + tone_delay})

.param wake_at    = 1m
.param edge       = 10u
.param tone_delay = 20m
.param tune_held  = 0

* damped trapezoidal integration, as in the start-up bench
.option xmu=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
set filetype=ascii

* tuning current held on while the reference is off
alterparam tune_held = 1
foreach setting 100 1000
  alterparam setting = $setting
  reset
  op
  write held_{$setting}.raw
end

* wake-up from the off state's operating point, never from zero
alterparam tune_held = 0
foreach setting 100 320 1000
  alterparam setting = $setting
  reset
  op
  write op_off_{$setting}.raw
  tran 2u 25m 0 4u
  wrdata power_down_{$setting}.txt i(vprobe) i(vsup)
end
.endc
.end
