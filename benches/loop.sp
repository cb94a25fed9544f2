follower loop phase margin
* ----------------------------------------------------------------------------
* loop.sp    follower loop phase margin of one integrator
* ----------------------------------------------------------------------------

* The bias lines come from the bias tree, fed from iref as in the filter.
* Each follower loop is opened at the drain of M4 in its own copy of the
* integrator halves, the drain held at AC ground by a large capacitor and
* fed its DC through a large inductor, and the loop gain is the current
* returned by M4 over a test current injected into E. A whole integrator,
* its loop closed, sits beside the copies with the same bias, and its E
* level is the check that the opened copies sit at the same operating point.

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

xtune   vdd  0  va  itune  ref  pb  pc  nb  nc  tuning

* ----------------------------------------------------------------------------
* Closed integrator, the operating-point check
* ----------------------------------------------------------------------------

vcapc   capc    ref     {offset}
xclosed vdd  0  capc  outc  ref  va  itune  pb  pc  nb  nc  integrator
voutc   outc    0       1.0

* E is moved across its full-scale swing by offsetting cap against ref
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

* The operating-point search can land on a false solution with E below
* vss, so the E nodes and the follower drains get a starting guess.
.nodeset v(ecap1)=0.45 v(eref1)=0.45 v(ecap2)=0.45 v(eref2)=0.45
.nodeset v(xsig1.x)=1.0 v(xref1.x)=1.0 v(xsig2.x)=1.0 v(xref2.x)=1.0

.control
set num_threads=1
set worst = 180

foreach setting 100 320 1000
  foreach shift -0.135 0 0.135
    alterparam setting = $setting
    alterparam offset = $shift
    reset

    * E levels, checked against a false operating point
    op
    let edc = v(ecap1)
    set edc1 = "$&edc"
    let edc = v(eref2)
    set edc2 = "$&edc"
    let edc = v(xclosed.ecap)
    set eclosed1 = "$&edc"
    let edc = v(xclosed.eref)
    set eclosed2 = "$&edc"
    ac dec 20 10 1e9

    * both copies, crossing found by a scan so that no stale value survives
    foreach copy 1 2
      if $copy = 1
        let loopgain = -i(vret1)
        set edc = $edc1
        set eclosed = $eclosed1
      else
        let loopgain = -i(vret2)
        set edc = $edc2
        set eclosed = $eclosed2
      end
      let magnitude = db(loopgain)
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
      * an opened copy away from the closed integrator's E sits on a
      * false operating point, and its margin counts as zero
      let gap = abs($edc - $eclosed)
      if gap > 0.02
        echo "opened copy $copy at E $edc V, closed integrator at $eclosed V"
        let margin = 0
      end
      echo "setting $setting Hz, offset $shift V, half $copy, E $edc V, margin $&margin deg"
      if margin < $worst
        set worst = "$&margin"
      end
    end
  end
end

echo "phase_margin_deg = $worst"
.endc

.end
