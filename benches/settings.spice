* ----------------------------------------------------------------------------
* settings.spice    tuning settings and the matched bench resistor
* ----------------------------------------------------------------------------

* PTAT voltages at 300 K that put the typical cutoffs at 0.88 of 100, 320
* and 1000 Hz. A positive voltage drives current into itune and raises fc.
.param vtune_100  = -0.0469
.param vtune_320  = 0.0005
.param vtune_1000 = 0.0488
.param setting    = 320
.param vtune      = {setting == 100 ? vtune_100 : (setting == 1000 ? vtune_1000 : vtune_320)}

* same width and length as Rf in the tuning block
.param rf_w = 0.35
.param rf_l = 182
