follower and va buffer loop phase margins
* ----------------------------------------------------------------------------
* loop.sp    phase margins of the follower and va buffer loops
* ----------------------------------------------------------------------------

* The bias lines come from the bias tree, fed from iref as in the filter.
* Each follower loop is opened at the drain of M4 in its own copy of the
* integrator halves, the drain held at AC ground by a large capacitor and
* fed its DC through a large inductor, and the loop gain is the current
* returned by M4 over a test current injected into E. A whole integrator,
* its loop closed, sits beside the copies with the same bias, and its E
* level is the check that the opened copies sit at the same operating point.
* The va buffer of the tuning block is opened the same way at its shunt
* drain, in a copy of its own beside the closed tuning block, and the va
* and xa levels of the closed block are its operating-point check.

.include settings.spice
.param offset = 0

* ----------------------------------------------------------------------------
* Supply, bias tree and tuning
* ----------------------------------------------------------------------------

vsup    vdd     0       {vdd}
iref    0       nb      {iref}
xbias   vdd  0  nb  nc  pb  pc  pbd  pcl  bias_tree

* tuning current and the itune pin's load, as around the filter
.include tuning_source.spice
.include matched_resistor.spice

xtune   vdd  0  va  itune  ref  pb  pc  nb  tuning

* ----------------------------------------------------------------------------
* Closed integrator, the operating-point check
* ----------------------------------------------------------------------------

vcapc   capc    ref     {offset}
xclosed vdd  0  capc  outc  ref  va  itune  pb  pc  nb  integrator
voutc   outc    0       1.0

* E is moved across its full-scale swing by offsetting cap against ref.
* The dynamic testbench read a peak E swing of integrator A at full scale
* of 0.135 V at tt, 0.122 V at slow and 0.146 V at fast on the schematic,
* so the offset is the largest of these with 20% added, rounded up to
* 0.18 V. On the drawn core it reads 0.127, 0.116 and 0.137 V, and 0.150 V
* at the ss_low_rc crossing, all inside the offset.
vcap    cap     ref     {offset}

* ----------------------------------------------------------------------------
* Copy 1, signal-half loop opened
* ----------------------------------------------------------------------------

xsig1   vdd  0  cap  ecap1  open1  out1  ref  va  itune  pb  pc  nb  integrator_half
xref1   vdd  0  ref  eref1  eref1  mir1  ref  va  itune  pb  pc  nb  integrator_half
xdeg1   ecap1  eref1  0  integrator_degeneration
vout1   out1    0       1.0
vmir1   mir1    0       1.3

lopen1  open1   ecap1   1e9
copen1  open1   ret1    1
vret1   ret1    0       0
iinj1   0       ecap1   dc 0  ac 1

* ----------------------------------------------------------------------------
* Copy 2, reference-half loop opened
* ----------------------------------------------------------------------------

xsig2   vdd  0  cap  ecap2  ecap2  out2  ref  va  itune  pb  pc  nb  integrator_half
xref2   vdd  0  ref  eref2  open2  mir2  ref  va  itune  pb  pc  nb  integrator_half
xdeg2   ecap2  eref2  0  integrator_degeneration
vout2   out2    0       1.0
vmir2   mir2    0       1.3

lopen2  open2   eref2   1e9
copen2  open2   ret2    1
vret2   ret2    0       0
iinj2   0       eref2   dc 0  ac 1

* ----------------------------------------------------------------------------
* Copy 3, va buffer loop opened
* ----------------------------------------------------------------------------

* The opened buffer takes its gate from the closed block's gate level
* (node xtune.vg) and drives a va line of its own, loaded as in the core by
* the M4 gates of two integrators and by Rf into an itune line of its own.
* That line takes a copy of the tuning current, so the buffer carries the
* closed block's load current, which reverses between the 100 Hz and the
* 1000 Hz settings.
xbuffer3  vdd  0  xtune.vg  va3  open3  pb  pc  tuning_buffer
xrf3      va3     itune3  0  sky130_fd_pr__res_xhigh_po  w={rf_w}  l={rf_l}
ftune3    0       itune3  vpm  1
ritune3   itune3  0       1g
citune3   itune3  0       1.5p
xloada3   vdd  0  ref  outa3  ref  va3  itune3  pb  pc  nb  integrator
xloadb3   vdd  0  ref  outb3  ref  va3  itune3  pb  pc  nb  integrator
vouta3    outa3   0       1.0
voutb3    outb3   0       1.0

lopen3  open3   va3     1e9
copen3  open3   ret3    1
vret3   ret3    0       0
iinj3   0       va3     dc 0  ac 1

* ----------------------------------------------------------------------------
* Extracted wiring of the drawn core
* ----------------------------------------------------------------------------

* The drawn core ties M4's drain to E, so its loops cannot be opened in the
* extracted netlist, and this bench's figure is from the schematic copies.
* Each copy carries the wiring capacitance that the extraction of the drawn
* core gives its E, X, va and xa nets, summed over every capacitor on the
* net and taken to ground. A test holds these values to the extraction.
.param c_ecap = 55.9f
.param c_eref = 60.5f
.param c_xsig = 95.1f
.param c_xref = 98.8f
.param c_va   = 213.2f
.param c_xa   = 128.9f

cw1e    ecap1      0  {c_ecap}
cw1r    eref1      0  {c_eref}
cw1xs   xsig1.x    0  {c_xsig}
cw1xr   xref1.x    0  {c_xref}
cw2e    ecap2      0  {c_ecap}
cw2r    eref2      0  {c_eref}
cw2xs   xsig2.x    0  {c_xsig}
cw2xr   xref2.x    0  {c_xref}
cw3v    va3        0  {c_va}
cw3x    xbuffer3.xa  0  {c_xa}

* The operating-point search can land on a false solution with E below
* vss, so the E nodes and the follower drains get a starting guess.
.nodeset v(ecap1)=0.45 v(eref1)=0.45 v(ecap2)=0.45 v(eref2)=0.45
.nodeset v(xsig1.x)=1.0 v(xref1.x)=1.0 v(xsig2.x)=1.0 v(xref2.x)=1.0

.control
set num_threads=1
set worst = 180

foreach setting 100 320 1000
  foreach shift -0.18 0 0.18
    alterparam setting = $setting
    alterparam offset = $shift
    reset

    * levels of the opened copies and of the closed blocks, and the
    * operating point for the post's rail check
    op
    set filetype=ascii
    write op_{$setting}_{$shift}.raw
    let probe = v(ecap1)
    set level1 = "$&probe"
    let probe = v(eref2)
    set level2 = "$&probe"
    let probe = v(va3)
    set level3 = "$&probe"
    let probe = v(xclosed.ecap)
    set closed1 = "$&probe"
    let probe = v(xclosed.eref)
    set closed2 = "$&probe"
    let probe = v(va)
    set closed3 = "$&probe"
    let probe = abs(v(xbuffer3.xa) - v(xtune.xbuffer.xa))
    set gapxa = "$&probe"
    ac dec 20 10 1e9

    * every copy, crossing found by a scan so that no stale value survives
    foreach copy 1 2 3
      if $copy = 1
        let loopgain = -i(vret1)
        set loopname = "signal half"
        set level = $level1
        set closed = $closed1
        set gapx = 0
      end
      if $copy = 2
        let loopgain = -i(vret2)
        set loopname = "reference half"
        set level = $level2
        set closed = $closed2
        set gapx = 0
      end
      if $copy = 3
        let loopgain = -i(vret3)
        set loopname = "va buffer"
        set level = $level3
        set closed = $closed3
        set gapx = $gapxa
      end
      * Above a few MHz the returned current is rounding noise and can
      * come out exactly zero, so the magnitude gets a floor of -240 dB.
      let magnitude = db(mag(loopgain) + 1e-12)
      let phase = 180 / pi * cph(loopgain)
      let margin = 0
      let k = 0
      let points = length(magnitude)
      while k < points - 1
        if magnitude[k] >= 0
          if magnitude[k+1] < 0
            let fraction = magnitude[k] / (magnitude[k] - magnitude[k+1])
            let margin = 180 + phase[k] + fraction * (phase[k+1] - phase[k])
          end
        end
        let k = k + 1
      end

      * an opened copy away from the closed block's levels sits on a
      * false operating point, and its margin counts as zero
      let gap = abs($level - $closed)
      if gap > 0.02
        echo "opened copy $copy at $level V, closed block at $closed V"
        let margin = 0
      end
      if $gapx > 0.02
        echo "opened buffer xa $gapx V away from the closed block"
        let margin = 0
      end
      echo "setting $setting Hz, offset $shift V, $loopname, level $level V, margin $&margin deg"
      if margin < $worst
        set worst = "$&margin"
      end
    end
  end
end

echo "phase_margin_deg = $worst"
.endc

.end
