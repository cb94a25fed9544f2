bias tree and mirrors, fast corner
* ----------------------------------------------------------------------------
* mirrors_ff_tb.sp    bias tree and mirror figures at the fast corner
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 70
.param supply = 1.98
.include mirrors_bench.inc

.end
