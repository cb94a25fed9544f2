model bench, integrators, tuning pair and resistors of the drawn core
* ----------------------------------------------------------------------------
* blocks.sp    integrator gains, capacitors, tuning slope and resistors
* ----------------------------------------------------------------------------

* The drawn core with the schematic bias tree. S, CA and CB are held by
* sources at the levels of the filter's own operating point at the 320 Hz
* setting (levels.spice, written by the bench script), so each integrator
* is open and its output current is read in the source that holds it.

.include ../../cells/bias_tree.spice
.include ../settings.spice
.include levels.spice

vsup     vdd      0       {vdd}
iref     0        iref    {iref}

xbias    vdd  0  iref  nc  pb  pc  pbd  pcl              bias_tree
xcore    vdd  0  s  ca  cb  itune  pb  pc  iref          core

* held nodes and the tuning current, without the pad so that all of it
* flows in Rf
vhold_s  s        0       dc {level_s}
vhold_ca ca       casweep dc {level_ca}  ac 1
vsweep   casweep  0       dc 0
vhold_cb cb       0       dc {level_cb}  ac 0
itest    0        itune   dc 0

* degeneration and bench resistor alone, 10 mV across
vrdeg    rdeg     0       dc 0.01
xrdeg    rdeg     0  0    sky130_fd_pr__res_xhigh_po  w=0.35  l=1062
vrbench  rbench   0       dc 0.01
xrbench  rbench   0  0    sky130_fd_pr__res_xhigh_po  w={rf_w}  l={rf_l}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* resistors and the rest point
op
set filetype=ascii
write op_blocks.raw
let rdeg_ohm   = -0.01 / i(vrdeg)
let rbench_ohm = -0.01 / i(vrbench)
echo "resistor rdeg $&rdeg_ohm"
echo "resistor rbench $&rbench_ohm"

* integrator A gain and CA at rest, then integrator B and CB
ac lin 1 20 20
wrdata blocks_a_20.txt i(vhold_s) i(vhold_ca)
ac lin 1 1k 1k
wrdata blocks_a_1k.txt i(vhold_s) i(vhold_ca)
alter vhold_ca ac = 0
alter vhold_cb ac = 1
ac lin 1 20 20
wrdata blocks_b_20.txt i(vhold_ca) i(vhold_cb)
ac lin 1 1k 1k
wrdata blocks_b_1k.txt i(vhold_ca) i(vhold_cb)
alter vhold_cb ac = 0
alter vhold_ca ac = 1

* static transfer of integrator A, CA swept about its level into the limit
dc vsweep -0.55 0.55 0.002
wrdata blocks_transfer.txt i(vhold_s)

* tuning slope, integrator A gain against the tuning current
foreach current -60n -40n -20n 20n 40n 60n
  alter itest dc = $current
  op
  set filetype=ascii
  write op_tune_{$current}.raw
  let tune_va = v(xcore.va)
  let tune_vb = v(itune)
  echo "tune $current $&tune_va $&tune_vb"
  ac lin 1 20 20
  wrdata blocks_tune_{$current}.txt i(vhold_s)
end
.endc
.end
