* full-scale bench, tone staircase at 3.125 times each setting
.include ../benches/settings.spice
.include ../benches/pins.spice
.include ../benches/matched_resistor.spice

xdut     vdd      0      iin   iout  iref  itune  highpass

vsup     vsupply  0      {vdd}

* The tone sits where the specification's 1 kHz sits at the 320 Hz
* setting. The staircase of the dynamic bench is stretched at the 100 Hz
* setting, so that every measured window holds two periods.
.param tone_hz = {3.125 * setting}
.param stretch = {max(1, 1000 / tone_hz)}
venv     env      0      pwl(0 0  {3m * stretch} 0
+                          {4m * stretch} 15n   {8m * stretch} 15n
+                          {9m * stretch} 30n   {13m * stretch} 30n
+                          {14m * stretch} 50n  {18m * stretch} 50n
+                          {19m * stretch} 75n  {23m * stretch} 75n
+                          {24m * stretch} 100n {28m * stretch} 100n
+                          {29m * stretch} 120n {33m * stretch} 120n)
bstair   0        iin    i = v(env) * sin(2 * pi * {tone_hz} * time)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
set filetype=ascii

* op first, since the transient's own operating-point search can settle
* on a false solution of the kit's poly resistor, and it starts from this
alterparam setting = 100
reset
op
write op_100.raw
tran 6.4u 105.6m 0 16u
wrdata full_scale_100.txt i(vprobe) v(env)

alterparam setting = 320
reset
op
write op_320.raw
tran 2u 33m 0 5u
wrdata full_scale_320.txt i(vprobe) v(env)

alterparam setting = 1000
reset
op
write op_1000.raw
tran 0.64u 33m 0 1.6u
wrdata full_scale_1000.txt i(vprobe) v(env)
.endc
.end
