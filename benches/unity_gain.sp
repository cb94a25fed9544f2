unity-gain frequency of integrator A in the drawn core
* ----------------------------------------------------------------------------
* unity_gain.sp    unity-gain frequency of integrator A, 320 Hz setting
* ----------------------------------------------------------------------------

* The drawn core sits in the filter's own top level, with the schematic bias
* tree, mirrors and tuning source as its fixture, so that S, CA and CB rest
* at the levels that the filter gives them. Only the core is listed in the
* configuration, so the fixture's blocks are included here. S and CB are
* held there at AC ground by large capacitors, and CA is driven through
* one, none of which moves the operating point. The integrator's current
* gain from CA to S is the current out of the core's S port over the
* current into its CA port, and it falls through 1 at the unity-gain
* frequency.

.include ../cells/bias_tree.spice
.include ../cells/input_mirror.spice
.include ../cells/output_mirror.spice
.include settings.spice

* ----------------------------------------------------------------------------
* Supply, pins and tuning
* ----------------------------------------------------------------------------

vsup     vsupply  0       {vdd}
.include pins.spice
.include matched_resistor.spice

* ----------------------------------------------------------------------------
* Filter around the core
* ----------------------------------------------------------------------------

xbias    vdd  0  iref  nc  pb  pc  pbd  pcl                  bias_tree
xinput   vdd  0  iin  s  nc  pbd  pcl                        input_mirror
xoutput  vdd  0  s  iout  ca  cb  iref  nc  pcl              output_mirror
xcore    vdd  0  s_core  ca_core  cb  itune  pb  pc  iref  core

* ----------------------------------------------------------------------------
* Drive and sense
* ----------------------------------------------------------------------------

vsense   s_core   s       0
vcasense ca       ca_core 0
chold_s  s        0       1
chold_cb cb       0       1
cdrive   ca       drive   1
vdrive   drive    0       dc 0  ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

op
set filetype=ascii
write op_320.raw
ac dec 40 10 100k
wrdata unity_gain.txt i(vsense) i(vcasense) v(ca)
.endc
.end
