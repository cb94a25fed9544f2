bias tree and mirrors, typical corner
* ----------------------------------------------------------------------------
* mirrors_tb.sp    bias tree and mirror figures at the typical corner
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply = 1.8
.include mirrors_bench.inc

.end
