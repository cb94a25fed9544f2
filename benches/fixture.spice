* ----------------------------------------------------------------------------
* fixture.spice    source, load and tuning around the filter
* ----------------------------------------------------------------------------

.include ../cells/highpass.spice
.include settings.spice
.include pins.spice
.include matched_resistor.spice

xdut     vdd  0  iin  iout  iref  itune  highpass
