* input range bench, input DC staircases of both signs stripped at each setting
.include ../benches/settings.spice
.include ../benches/pins.spice
.include ../benches/matched_resistor.spice

xdut     vdd      0      iin   iout  iref  itune  highpass

vsup     vsupply  0      {vdd}

* DC stairs of dstep after an 8 ms lead-in, under two 2 nA tones in the
* passband that show whether the passband or the cutoff moves. The stairs
* and tones scale with the setting, and the 1000 Hz setting's tones stay
* a decade below the band edge above the passband.
.param lead  = 8m
.param hold  = {setting == 1000 ? 8m : 16m}
.param tone1 = {setting == 100 ? 1000 : (setting == 1000 ? 5000 : 3200)}
.param tone2 = {2 * tone1}
.param dstep = 8n
.param tone  = 2n
vlevel   level    0      pwl(0 0  {lead} 0
+                          {lead + 0 * hold + 0.1m} {1 * dstep}  {lead + 1 * hold} {1 * dstep}
+                          {lead + 1 * hold + 0.1m} {2 * dstep}  {lead + 2 * hold} {2 * dstep}
+                          {lead + 2 * hold + 0.1m} {3 * dstep}  {lead + 3 * hold} {3 * dstep}
+                          {lead + 3 * hold + 0.1m} {4 * dstep}  {lead + 4 * hold} {4 * dstep}
+                          {lead + 4 * hold + 0.1m} {5 * dstep}  {lead + 5 * hold} {5 * dstep}
+                          {lead + 5 * hold + 0.1m} {6 * dstep}  {lead + 6 * hold} {6 * dstep}
+                          {lead + 6 * hold + 0.1m} {7 * dstep}  {lead + 7 * hold} {7 * dstep}
+                          {lead + 7 * hold + 0.1m} {8 * dstep}  {lead + 8 * hold} {8 * dstep}
+                          {lead + 8 * hold + 0.1m} {9 * dstep}  {lead + 9 * hold} {9 * dstep}
+                          {lead + 9 * hold + 0.1m} {10 * dstep}  {lead + 10 * hold} {10 * dstep}
+                          {lead + 10 * hold + 0.1m} {11 * dstep}  {lead + 11 * hold} {11 * dstep}
+                          {lead + 11 * hold + 0.1m} {12 * dstep}  {lead + 12 * hold} {12 * dstep}
+                          {lead + 12 * hold + 0.1m} {13 * dstep}  {lead + 13 * hold} {13 * dstep}
+                          {lead + 13 * hold + 0.1m} {14 * dstep}  {lead + 14 * hold} {14 * dstep}
+                          {lead + 14 * hold + 0.1m} {15 * dstep}  {lead + 15 * hold} {15 * dstep}
+                          {lead + 15 * hold + 0.1m} {16 * dstep}  {lead + 16 * hold} {16 * dstep})
bstair   0        iin    i = v(level) + {tone} * (sin(2 * pi * {tone1} * time) + sin(2 * pi * {tone2} * time))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
set filetype=ascii

* Positive stairs rise to 64, 128 and 320 nA, eight a setting, beyond the
* reach of integrator A that the model gives. Negative stairs fall to
* -128 nA in 16 steps of 8 nA, beyond the input diode's standing current.
* Each transient starts from an op that the post checks, since the
* transient's own operating-point search can settle on a false solution
* of the kit's poly resistor.

* 100 Hz setting
alterparam setting = 100
alterparam dstep = 8n
reset
op
write op_100_pos.raw
tran 10u 136m 0 20u
wrdata input_dc_100_pos.txt i(vprobe) v(level)
alterparam dstep = -8n
reset
op
write op_100_neg.raw
tran 10u 264m 0 20u
wrdata input_dc_100_neg.txt i(vprobe) v(level)

* 320 Hz setting
alterparam setting = 320
alterparam dstep = 16n
reset
op
write op_320_pos.raw
tran 3u 136m 0 6u
wrdata input_dc_320_pos.txt i(vprobe) v(level)
alterparam dstep = -8n
reset
op
write op_320_neg.raw
tran 3u 264m 0 6u
wrdata input_dc_320_neg.txt i(vprobe) v(level)

* 1000 Hz setting
alterparam setting = 1000
alterparam dstep = 40n
reset
op
write op_1000_pos.raw
tran 2u 72m 0 4u
wrdata input_dc_1000_pos.txt i(vprobe) v(level)
alterparam dstep = -8n
reset
op
write op_1000_neg.raw
tran 2u 136m 0 4u
wrdata input_dc_1000_neg.txt i(vprobe) v(level)
.endc
.end
