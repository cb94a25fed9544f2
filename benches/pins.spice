* ----------------------------------------------------------------------------
* pins.spice    pads, sources, load and tuning current at the filter's pins
* ----------------------------------------------------------------------------

* The benches and the model sweeps include this file alike. The including
* deck drives vsupply, places the matched resistor of the tuning source
* from ptat to pm, and gives the parameters vtune, iref and vout.

* supply source impedance
rsup     vsupply  vdd    1

* input and reference sources, pin and pad
rinpad   iin      0      1g
cinpad   iin      0      1.5p
iref     0        iref   {iref}
rrefpad  iref     0      1g
crefpad  iref     0      1.5p

* output into the fixed node through a probe
vprobe   iout     vo     0
vload    vo       0      {vout}

.include tuning_source.spice
