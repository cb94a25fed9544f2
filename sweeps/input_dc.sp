* input dc bench, input DC staircase stripped at the 100 Hz setting
.include ../benches/fixture.spice

vsup   vsupply  0     {vdd}

* DC stairs of dstep, 16 ms each after an 8 ms lead-in, under tones of 2 nA
* at 1 and 2 kHz that show whether the passband or the cutoff moves
vlevel level    0     pwl(0 0  8m 0
+                      8.1m {1 * dstep}  24m {1 * dstep}  24.1m {2 * dstep}  40m {2 * dstep}
+                      40.1m {3 * dstep}  56m {3 * dstep}  56.1m {4 * dstep}  72m {4 * dstep}
+                      72.1m {5 * dstep}  88m {5 * dstep}  88.1m {6 * dstep}  104m {6 * dstep}
+                      104.1m {7 * dstep}  120m {7 * dstep}  120.1m {8 * dstep}  136m {8 * dstep}
+                      136.1m {9 * dstep}  152m {9 * dstep}  152.1m {10 * dstep}  168m {10 * dstep}
+                      168.1m {11 * dstep}  184m {11 * dstep}  184.1m {12 * dstep}  200m {12 * dstep}
+                      200.1m {13 * dstep}  216m {13 * dstep}  216.1m {14 * dstep}  232m {14 * dstep}
+                      232.1m {15 * dstep}  248m {15 * dstep}  248.1m {16 * dstep}  264m {16 * dstep})
bstair 0        iin   i = v(level) + {tone} * (sin(2 * pi * 1000 * time) + sin(2 * pi * 2000 * time))
.param dstep = 8n
.param tone  = 2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
alterparam setting = 100

* positive stairs to 64 nA
* op first, since the transient's own operating-point search can settle
* on a false solution of the kit's poly resistor, and it starts from this
alterparam dstep = 8n
reset
op
set filetype=ascii
write op_100_pos.raw
tran 10u 136m 0 20u
wrdata input_dc_pos.txt i(vprobe) v(level)

* negative stairs to -128 nA
alterparam dstep = -8n
reset
op
write op_100_neg.raw
tran 10u 264m 0 20u
wrdata input_dc_neg.txt i(vprobe) v(level)
.endc
.end
