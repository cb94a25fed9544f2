model bench, input and output mirrors of the drawn filter
* ----------------------------------------------------------------------------
* mirrors.sp    current ratios and band edge of the mirrors
* ----------------------------------------------------------------------------

* The whole filter with CA and CB held by sources at the levels of its own
* operating point at the 320 Hz setting (levels.spice, written by the bench
* script). The loop is then open, S is free, and every copy of the S current
* is read in the source that takes it. The held and driven nodes are the
* extracted macro's own nets.

* The filter comes from the bench's netlist, the extracted macro, so the
* fixture's own include of the schematic top level is left out here.
.include ../settings.spice
.include ../pins.spice
.include ../matched_resistor.spice
xdut     vdd  0  iin  iout  iref  itune  highpass
.include levels.spice

vsup     vsupply  0       {vdd}

* held capacitor nodes
vhold_ca xdut.ca  0       dc {level_ca}
vhold_cb xdut.cb  0       dc {level_cb}

* signal into the input or straight into S
isig     0        iin     dc 0  ac 1
iinject  0        xdut.s  dc 0  ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

op
set filetype=ascii
write op_mirrors.raw

* copies of the input current, and the input pin
ac lin 1 100 100
wrdata mirrors_input.txt i(vprobe) i(vhold_ca) i(vhold_cb) v(iin)
ac lin 1 10k 10k
wrdata mirrors_pin.txt v(iin)

* input pin with its diode current moved either way, for the diode law
foreach shift 30n -30n
  alter isig dc = $shift
  op
  set filetype=ascii
  write op_mirrors_{$shift}.raw
  ac lin 1 100 100
  wrdata mirrors_pin_{$shift}.txt v(iin)
end
alter isig dc = 0

* copies of a current into S, and the band edge from S
alter isig ac = 0
alter iinject ac = 1
op
ac lin 1 100 100
wrdata mirrors_s.txt i(vprobe) i(vhold_ca) i(vhold_cb)
ac dec 10 1k 10meg
wrdata mirrors_band.txt i(vprobe)

* band edge with the S diode's current lowered, for the law of the S node
alter iinject dc = 30n
op
set filetype=ascii
write op_mirrors_s_low.raw
ac dec 10 1k 10meg
wrdata mirrors_band_low.txt i(vprobe)
.endc
.end
