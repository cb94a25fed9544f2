model response against the pad resistance at itune
* ----------------------------------------------------------------------------
* itune_pad.sp    cutoff of the model with the itune pad at 100 MOhm, 1 GOhm, open
* ----------------------------------------------------------------------------

.include run.spice
.include fixture.spice

* unit signal current into the input
iin      0        iin    dc 0 ac 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
pre_osdi highpass.osdi

* pin level with the pad of the settings, from a one-point sweep of the
* tuning source's unit voltage, so that wrdata has a scale
dc vunit 1 1 1
wrdata itune.dat v(itune)

alter ritunepad r = 1e8
ac dec 100 1 10meg
wrdata pad_100meg.dat i(vprobe)

alter ritunepad r = 1e9
ac dec 100 1 10meg
wrdata pad_1g.dat i(vprobe)

* open, as far as the pin's own leakage is concerned
alter ritunepad r = 1e20
ac dec 100 1 10meg
wrdata pad_open.dat i(vprobe)
.endc

.end
