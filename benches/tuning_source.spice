* ----------------------------------------------------------------------------
* tuning_source.spice    PTAT tuning current into the itune pin
* ----------------------------------------------------------------------------

* tuning current, a PTAT voltage across a resistor matched to Rf, copied
* into the itune pin, which is loaded by 1 GOhm with 1.5 pF like the other
* pins. The including deck places the matched resistor from ptat to pm. The
* PTAT voltage is scaled by a unit source, so that source stepping in the
* operating-point search ramps it with the supplies. Without the unit
* source, and then without the pin's load, a mismatch sample drove itune to
* an overflow of Rf's model while the va buffer was still off.
vunit    unit     0      1
bptat    ptat     0      v = {vtune} * (temper + 273.15) / 300.15 * v(unit)
vpm      pm       0      0
ftune    0        itune  vpm  1
ritunepad itune   0      1g
citunepad itune   0      1.5p
