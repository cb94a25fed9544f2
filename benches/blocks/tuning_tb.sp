tuning block testbench
* ----------------------------------------------------------------------------
* tuning_tb.sp    tuning block levels against the tuning current
* ----------------------------------------------------------------------------

* The slow and fast corners are run with the .lib section, .temp and
* vsupply changed (ss, 0 C, 1.62 V and ff, 70 C, 1.98 V).

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option num_threads=1
.include ../../cells/tuning.spice

.param vsupply = 1.8

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* The stand-ins run from their own supply, so i(vdd) is the block's own.
vdd     vdd     0       {vsupply}
vbias   vbias   0       {vsupply}

* ----------------------------------------------------------------------------
* Bias line stand-ins
* ----------------------------------------------------------------------------

* pb and pc, unit drain held 0.2 V below the supply
xpbd    pb      pb      vbias   vbias   sky130_fd_pr__pfet_01v8  w=1   l=20
ipb     pb      0       20n
vpcs    vbias   pcs     0.2
xpcd    pc      pc      pcs     vbias   sky130_fd_pr__pfet_01v8  w=1   l=2
ipc     pc      0       20n

* nb and nc, unit drain held 0.2 V above vss
xnbd    nb      nb      0       0       sky130_fd_pr__nfet_01v8  w=2   l=20
inb     vbias   nb      50n
vncs    ncs     0       0.2
xncd    nc      nc      ncs     0       sky130_fd_pr__nfet_01v8  w=2   l=2
inc     vbias   nc      50n

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

itune   0       itune   dc 0
istep   0       itune   dc 0  pulse(0 55n 10u 100n 100n 200u 400u)
xtune   vdd  0  va  itune  ref  pb  pc  nb  nc  tuning

.control
option numdgt=6

* levels at -55, 0 and +55 nA of tuning current
foreach current -55n 0 55n
  alter itune dc = $current
  op
  echo "itune $current A"
  print v(va) v(itune) v(ref) v(xtune.erest) v(xtune.tr) v(xtune.xa) v(va)-v(itune) i(vdd)
end

* step response of the va buffer, 0 to +55 nA
alter itune dc = 0
tran 100n 150u
meas tran va_before find v(va) at=9u
meas tran va_peak   max  v(va) from=10u to=60u
meas tran va_dip    min  v(va) from=10u to=60u
meas tran va_after  find v(va) at=150u
.endc

.end
