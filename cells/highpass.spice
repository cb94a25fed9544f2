* ----------------------------------------------------------------------------
* highpass.spice    leapfrog high-pass filter, top level
* ----------------------------------------------------------------------------

.subckt highpass vdd vss iin iout iref itune

xbias    vdd vss iref nc pb pc pbd pcl            bias_tree
xinput   vdd vss iin s nc pbd pcl               input_mirror
xoutput  vdd vss s iout ca cb iref nc pcl       output_mirror
xcore    vdd vss s ca cb itune pb pc iref       core

.ends highpass
