* ----------------------------------------------------------------------------
* fixture.spice    the model in the benches' pins, with its own matched resistor
* ----------------------------------------------------------------------------

* The including deck reads run.spice first, which gives the corner's hp_*
* values, hp_tc1, hp_tc2, the model card, the temperature and vtune. The
* pins, pads, probe and tuning source are the benches' own, and only the
* matched resistor differs, because the sweeps include no kit.

.param iref = 100n                                    ; reference current of the pin
.param vout = 0.9                                     ; output node of the specification

vsup     vsupply  0      {hp_vdd}                     ; corner supply
.include ../benches/pins.spice

* matched resistor with the run's coefficients, so that it tracks Rf
rbench   ptat     pm     {hp_rbench}  tc1={hp_tc1}  tc2={hp_tc2}  ; same size as Rf, tnom 27 C

* filter under test
nfilter  vdd 0 iin iout iref itune  highpass_model
