* ----------------------------------------------------------------------------
* fixture.spice    pins, PTAT tuning and output probe of the model
* ----------------------------------------------------------------------------

* The including deck reads run.spice first, which gives the corner's hp_*
* values, hp_tc1, hp_tc2, the model card, the temperature and vtune.

* supply and bias
vdd      vdd      0      {hp_vdd}                     ; corner supply
iref     0        iref   dc 100n                      ; reference current of the pin

* input source, pin and pad, as the filter's own benches have them
rinpad   iin      0      1g                           ; source resistance
cinpad   iin      0      1.5p                         ; source and pad

* output into the fixed node, i(vprobe) flows out of iout as in the benches
vout     out      0      0.9                          ; output node of the specification
vprobe   iout     out    0

* tuning current, a PTAT voltage across a resistor matched to Rf
bptat    ptat     0      v = {vtune} * (temper + 273.15) / 300.15
rbench   ptat     pm     {hp_rbench}  tc1={hp_tc1}  tc2={hp_tc2}  ; same size as Rf, tnom 27 C
vpm      pm       0      0
ftune    0        itune  vpm  1

* filter under test
nfilter  vdd 0 iin iout iref itune  highpass_model
