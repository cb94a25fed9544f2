* compliance bench, idle output and passband gain against the output voltage
.include ../benches/fixture.spice

vsup   vsupply  0     {vdd}
isig   0        iin   dc 0  ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii
option numdgt=7

* output voltages, 50 mV apart from 0 V, and vdd last
* The results live in a plot of their own, because every op and ac makes a
* new current plot. The loop counters stay in the constant plot, which every
* plot can see.
let vdd_v = @vsup[dc]
let step = 0.05
let count = floor(vdd_v / step - 1e-6) + 2
let last = count - 1
let k = 0
let v = 0
setplot new
set sweep = $curplot
let vout = vector(count) * step
let vout[last] = vdd_v
let idle = vector(count) * 0
let gain = vector(count) * 0
setscale vout

* one operating point and one AC point at 3.2 kHz, ten times the setting
while k < count
  let v = {$sweep}.vout[k]
  alter vload dc = $&v
  op
  write op_{$&k}.raw
  let {$sweep}.idle[k] = i(vprobe)
  ac lin 1 3.2k 3.2k
  let {$sweep}.gain[k] = mag(i(vprobe))
  let k = k + 1
end

setplot $sweep
wrdata compliance.txt idle gain
.endc
.end
