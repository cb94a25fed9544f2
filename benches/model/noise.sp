model bench, noise of the blocks of the drawn filter
* ----------------------------------------------------------------------------
* noise.sp    noise injected at S, CA, CB, iout and the nb line
* ----------------------------------------------------------------------------

* The whole filter with S, CA and CB held by sources at the levels of its
* own operating point at the 320 Hz setting (levels.spice and
* noise_levels.spice, written by the bench script). The loop is then open,
* and the noise current that the blocks inject at each node is read in the
* source that holds it, or at iout in the probe. The held nodes are the
* extracted macro's own nets.

* The filter comes from the bench's netlist, the extracted macro, so the
* fixture's own include of the schematic top level is left out here.
.include ../settings.spice
.include ../pins.spice
.include ../matched_resistor.spice
xdut     vdd  0  iin  iout  iref  itune  highpass
.include ../noise_twins.spice
.include levels.spice
.include noise_levels.spice

vsup     vsupply  0       {vdd}
isig     0        iin     dc 0  ac 0

* held signal nodes
vhold_s  xdut.s   0       dc {level_s}
vhold_ca xdut.ca  0       dc {level_ca}  ac 0
vhold_cb xdut.cb  0       dc {level_cb}  ac 0

* The nb line (the iref pin) is held when hold_line is 1, and both
* integrators are turned off when integrators_off is 1: va stays at its
* level and vb (the itune pin) goes to vss, which cuts off every M5. Each
* hold is a source behind a noiseless resistor, 1 Ohm when it holds and
* 1 POhm when it does not.
.param hold_line       = 0
.param integrators_off = 0
vhold_nb nb_level 0       dc {level_nb}
rhold_nb nb_level iref    {hold_line ? 1 : 1e15}        noisy=0
vhold_va va_level 0       dc {level_va}
rhold_va va_level xdut.xcore_va  {integrators_off ? 1 : 1e15}  noisy=0
vhold_vb vb_level 0       dc 0
rhold_vb vb_level itune   {integrators_off ? 1 : 1e15}  noisy=0

* held currents at 1 V/A, since ngspice takes noise at a voltage
hnoise_s   noise_s   0  vhold_s   1
hnoise_ca  noise_ca  0  vhold_ca  1
hnoise_cb  noise_cb  0  vhold_cb  1
hnoise_out noise_out 0  vprobe    1
hnoise_nb  noise_nb  0  vhold_nb  1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* integrator gains and the nb line's share at each node, all working
op
set filetype=ascii
write op_noise.raw
alter vhold_ca ac = 1
ac lin 1 100 100
wrdata noise_gain_a.txt i(vhold_s)
alter vhold_ca ac = 0
alter vhold_cb ac = 1
ac lin 1 100 100
wrdata noise_gain_b.txt i(vhold_ca)
alter vhold_cb ac = 0
alter iref ac = 1
ac lin 1 100 100
wrdata noise_line.txt i(vhold_s) i(vhold_ca) i(vhold_cb) i(vprobe)
alter iref ac = 0

* nb line held, integrators working; each spectrum plot comes just before
* its integrated one
alterparam hold_line = 1
reset
op
set filetype=ascii
write op_noise_held.raw
foreach node s ca nb
  noise v(noise_{$node}) isig dec 10 10 20k
  setplot previous
  wrdata noise_{$node}_on.txt onoise_spectrum
end

* nb line held, integrators off
alterparam integrators_off = 1
reset
op
set filetype=ascii
write op_noise_off.raw
foreach node s ca cb out
  noise v(noise_{$node}) isig dec 10 10 20k
  setplot previous
  wrdata noise_{$node}_off.txt onoise_spectrum
end
.endc
.end
