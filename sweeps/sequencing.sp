* sequencing bench, iout current and gain at 4 kHz against the supply, iout held at 0.9 V
.include ../benches/settings.spice
.include ../benches/pins.spice
.include ../benches/matched_resistor.spice

xdut     vdd      0      iin   iout  iref  itune  highpass

vsup     vsupply  0      {vdd}
isig     0        iin    dc 0  ac 1

.control
set num_threads=1
option numdgt=7
set filetype=ascii

* One operating point and one AC point a supply step, from 0 V to 1.62 V in
* 20 mV steps. Each operating point is written, so that the post can check
* it against that step's own rails.
foreach setting 100 320 1000
  alterparam setting = $setting
  reset
  echo "vdd_v iout_a gain_re gain_im" > sequencing_{$setting}.txt
  set supply = 0
  set step = 0
  repeat 82
    alter vsup dc = $supply
    op
    write op_seq_{$setting}_{$step}.raw
    let iout_a = i(vprobe)
    set iout_a = "$&iout_a"
    ac lin 1 4k 4k
    let gain_re = real(i(vprobe))
    let gain_im = imag(i(vprobe))
    echo "$supply $iout_a $&gain_re $&gain_im" >> sequencing_{$setting}.txt
    let next_supply = $supply + 0.02
    let next_step = $step + 1
    set supply = "$&next_supply"
    set step = "$&next_step"
  end
end
.endc
.end
