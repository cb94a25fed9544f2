bias tree and mirrors, slow corner
* ----------------------------------------------------------------------------
* mirrors_ss_tb.sp    bias tree and mirror figures at the slow corner
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 0
.param supply = 1.62
.include mirrors_bench.inc

.end
