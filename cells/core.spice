* ----------------------------------------------------------------------------
* core.spice    leapfrog core, integrators, capacitors and tuning
* ----------------------------------------------------------------------------

.subckt core vdd vss s ca cb itune pb pc nb

* integrator A drives the summing node, B drives CA
xinta   vdd vss ca s  ref va itune pb pc nb  integrator
xintb   vdd vss cb ca ref va itune pb pc nb  integrator

xcaps   ca cb vss  capacitors
xtune   vdd vss va itune ref pb pc nb  tuning

.ends core
