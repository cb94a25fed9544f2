follower loop phase margin
* ----------------------------------------------------------------------------
* loop.sp    follower loop phase margin of one integrator
* ----------------------------------------------------------------------------

* The bias lines are ideal stand-ins until the bias tree is in place. Each
* follower loop is opened at the drain of M4 in its own copy of the
* integrator halves, the drain held at AC ground by a large capacitor and
* fed its DC through a large inductor, and the loop gain is the current
* returned by M4 over a test current injected into E.

.param vtune_100  = -0.0474
.param vtune_320  = 0
.param vtune_1000 = 0.0483
.param vtune      = 0
.param offset     = 0

* ----------------------------------------------------------------------------
* Supplies and bias line stand-ins
* ----------------------------------------------------------------------------

vsup    vdd     0       {vdd}
vbias   vbias   0       {vdd}

xpbd    pb      pb      vbias   vbias   sky130_fd_pr__pfet_01v8  w=1   l=20
ipb     pb      0       20n
vpcs    vbias   pcs     0.2
xpcd    pc      pc      pcs     vbias   sky130_fd_pr__pfet_01v8  w=1   l=2
ipc     pc      0       20n

xnbd    nb      nb      0       0       sky130_fd_pr__nfet_01v8  w=2   l=20
inb     vbias   nb      50n
vncs    ncs     0       0.2
xncd    nc      nc      ncs     0       sky130_fd_pr__nfet_01v8  w=2   l=2
inc     vbias   nc      50n

* ----------------------------------------------------------------------------
* Tuning block and tuning current
* ----------------------------------------------------------------------------

bptat   ptat    0       v = {vtune} * (temper + 273.15) / 300.15
xrbench ptat    pm      0       sky130_fd_pr__res_xhigh_po  w=0.35  l=182
vpm     pm      0       0
ftune   0       itune   vpm     1

xtune   vdd  0  va  vb  itune  ref  pb  pc  nb  nc  tuning

* E is moved across its full-scale swing by offsetting cap against ref
vcap    cap     ref     {offset}

* ----------------------------------------------------------------------------
* Copy 1, signal-half loop opened
* ----------------------------------------------------------------------------

xsig1   vdd  0  cap  ecap1  open1  out1  ref  va  vb  pb  pc  nb  integrator_half
xref1   vdd  0  ref  eref1  eref1  mir1  ref  va  vb  pb  pc  nb  integrator_half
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

xsig2   vdd  0  cap  ecap2  ecap2  out2  ref  va  vb  pb  pc  nb  integrator_half
xref2   vdd  0  ref  eref2  open2  mir2  ref  va  vb  pb  pc  nb  integrator_half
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
    if $setting = 100
      alterparam vtune = -0.0474
    end
    if $setting = 320
      alterparam vtune = 0
    end
    if $setting = 1000
      alterparam vtune = 0.0483
    end
    alterparam offset = $shift
    reset

    * E levels, checked against a false operating point
    op
    let edc = v(ecap1)
    set edc1 = "$&edc"
    let edc = v(eref2)
    set edc2 = "$&edc"
    ac dec 20 10 1e9

    * both copies, crossing found by a scan so that no stale value survives
    foreach copy 1 2
      if $copy = 1
        let loopgain = -i(vret1)
        set edc = $edc1
      else
        let loopgain = -i(vret2)
        set edc = $edc2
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
      if $edc < 0.2
        let margin = 0
      end
      if $edc > 0.8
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
