model bench, whole filter on transistors
* ----------------------------------------------------------------------------
* filter.sp    cutoffs, band edge, noise and supply current of the filter
* ----------------------------------------------------------------------------

* The filter comes from the bench's netlist, the extracted macro, so the
* fixture's own include of the schematic top level is left out here.
.include ../settings.spice
.include ../pins.spice
.include ../matched_resistor.spice
xdut     vdd  0  iin  iout  iref  itune  highpass
.include ../noise_twins.spice

vsup   vsupply  0     {vdd}
.csparam supply_nominal    = {vdd}
.csparam reference_nominal = {iref}
isig   0        iin   dc 0  ac 1
hnoise nout     0     vprobe  1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* cutoffs; each AC analysis follows an op that the script checks
alterparam setting = 100
reset
op
set filetype=ascii
write op_100.raw
ac dec 40 5 50k
wrdata filter_100.txt i(vprobe)

alterparam setting = 1000
reset
op
set filetype=ascii
write op_1000.raw
ac dec 40 5 50k
wrdata filter_1000.txt i(vprobe)

* supply current, idle at the 1000 Hz setting, from a transient
tran 5u 1m 0 20u
wrdata filter_supply.txt i(vsup)

* the 320 Hz setting last, so that its levels hold the block testbenches
alterparam setting = 320
reset
op
set filetype=ascii
write op_320.raw
ac dec 40 5 50k
wrdata filter_320.txt i(vprobe)

* band edge above the passband
ac dec 10 1k 10meg
wrdata filter_band.txt i(vprobe)

* output noise, resistor thermal noise added by its twins
noise v(nout) isig dec 20 20 20k
* the spectrum plot comes just before the integrated one
setplot previous
wrdata filter_noise.txt onoise_spectrum

* Pins and supply, at the 320 Hz setting. The supply steps down until the
* passband gain has fallen well below one half; lower, the filter is
* powered backwards from the output node through its junctions.
foreach supply 1.6 1.5 1.4 1.3 1.25 1.2 1.15 1.1 1.05 1.0 0.95 0.9 0.85 0.8
  alter vsup dc = $supply
  op
  ac lin 1 4k 4k
  let supply_gain = mag(i(vprobe))
  echo "supply $supply $&supply_gain"
end

* output junction into vdd with the output node at its level
foreach supply 0.3 0
  alter vsup dc = $supply
  op
  let junction = -i(vprobe)
  echo "junction $supply $&junction"
end
alter vsup dc = $&supply_nominal

* reference pin at 80% of its current
let reference_low = 0.8 * reference_nominal
set reference_low = "$&reference_low"
alter iref dc = $reference_low
op
let reference_pin = v(iref)
echo "reference $reference_low $&reference_pin"

* off state, supply up with no reference and no tuning current
alter iref dc = 0
alter vunit dc = 0
op
set filetype=ascii
write op_off.raw
let off_current = -i(vsup)
echo "off $&off_current"
.endc
.end
