Design failures
===============

Each failure found while building the filter is kept here with its cause and
its fix. Figures are from ``signoff sim`` on the schematic unless a section
says otherwise.

1. Tuning settings from the plan
--------------------------------

The first settings were the plan's PTAT voltages of -42 and +42 mV. At tt the
ratio of the 1000 Hz to the 100 Hz cutoff read 7.35 against the row's 7.5,
and the 1000 Hz cutoff missed its 600 Hz floor.

Cause: the slope factor of M4 and M5 at their operating current is about
1.59 in the kit, not 1.4, so 42 mV moves n by a factor of 2.8 instead of
3.16.

Fix: the settings are -47.4 and +48.3 mV, taken from the follower-loop
bench's tuning sweep. The ratio reads 9.90 at tt.

2. Cutoff read against a rolled-off passband
--------------------------------------------

The cutoff was first read 3 dB below the gain at the top of the sweep
(50 kHz). The output mirror and the integrator outputs put a pole near
50 kHz, so the gain there is already 3.1 dB down, and every cutoff read
about 25% low (212 Hz where the response crosses -3 dB at 284 Hz). The
degeneration was then shortened from 1142 µm to 852 µm to move the cutoff up,
which would have put the real cutoff 33% high.

Cause: the measurement took the passband to be the last point of the sweep.

Fix: the passband is the largest gain of the sweep, and the crossing is
searched below it. A test with a parasitic pole at 50 times the cutoff now
holds the measurement. The degeneration is back at 1142 µm, and the 320 Hz
setting reads 283.7 Hz (0.886 of target) at tt.

3. Start-up hang in the bias tree
---------------------------------

With the pb diode's NMOS units cascoded by nc, the whole filter sat with its
output near zero for 22 ms after the supply ramp, then kicked to 170 nA and
had not settled by 30 ms.

Cause: nc is made by a pb unit, and pb by the diode that nc cascodes, so the
tree had a state with no current in either line that only leakage left.

Fix: the pb diode is made of plain nb units again, so pb starts from nb,
which iref sets directly. Start-up reads 8.7 ms at tt.

4. DC-margin sweep
------------------

The DC margin of integrator A was first read from a DC sweep of the input
at the 100 Hz setting. Three versions failed in turn.

- From -40 nA to +40 nA through zero, 19 of 30 samples did not rail A
  within the sweep, and in others single points jumped by up to 98 nA and
  back, which read as a rail at 1 nA.
- Two sweeps walking outward from zero, ±100 nA in 1 nA steps, took 45 to
  75 s each, and two samples of 30 stopped with an overflow error inside a
  poly resistor's voltage coefficient.
- ±48 nA in 3 nA steps still stopped three samples of 30 with the same
  error.

Cause: under the sign-off tool's simulator settings, the Newton iteration
did not converge from one sweep point to the next, and every point fell back
to gmin stepping, during which a node can pass through hundreds of volts.
More iterations and a shunt conductance on every node were tried and did
not help. With the simulator's default settings the same sweep converged
at once. A ramp in a transient was also tried and rejected, because the
high-pass passes a ramp of 6 µA/s at about 11 nA.

Fix: two transients at the 100 Hz setting apply a step of +48 nA and of
-48 nA. The output's settled shift is the part of the step that A cannot
take, so the step less that shift is A's reach. At the 48 nA point the
transient gave the same shift as the DC sweep to 0.01 nA. A side that takes
the whole step gives the step as a lower bound. The short link resistor
between the itune pin and the vb line, where the first overflow was seen,
is gone, since vb is the itune pin itself.

5. False operating point of a poly resistor
-------------------------------------------

One mismatch sample at tt sat at -99.9 nA of output through the whole
staircase, and its full scale could not be read.

Cause: the operating point put the source of both output copies at
-9.5e8 V. The kit's res_xhigh_po has a voltage coefficient that lowers its
resistance as the voltage across it grows, so it passes a finite current
at an unbounded voltage, and the Newton iteration can settle there. The
source of a degenerated PMOS copy has nothing else that holds it above
``vss``.

Attempts, in order:

- Starting guesses (``.nodeset``) on every resistor node did not help.
- Source stepping in place of gmin stepping (``gminsteps=0``) found the
  working state in that sample, but another sample at slow still settled
  on a false state, and the AC analyses after a source-stepped operating
  point lost their gain (see the next section).
- Each transient now follows an ``op``, since a transient's own
  operating-point search landed on the false solution where a plain ``op``
  of the same circuit did not. This stays in every transient bench.

Fix: a small n+ diode (sky130_fd_pr__diode_pw2nd_05v5, 1 µm²) from ``vss``
to each node between a poly resistor and a PMOS source (seven output
mirror units, the input bias source and two bias tree diodes). In operation
it is reverse-biased by about 1.7 V and carries only leakage, and it keeps
the node out of the false solution. The 90 offset samples then ran without
a false state.

Clamps to ``vdd`` (sky130_fd_pr__diode_pd2nw_05v5) were also tried on
the E nodes of the integrators and on ``va``, ``itune`` and the T level of
the tuning block. With them, the voltage across Rf moved by 10 mV at zero
tuning current and the cutoffs rose by about 60%, so they were removed; the
cause was not traced. One sample at fast then still settled with the
degeneration of integrator B across 7.8 kV at the 100 Hz setting, where a
supply ramp of the same sample reached the working state. The ``offset``
bench's runs at the 100 Hz setting therefore start from a supply ramp, as
the ``startup`` bench does, and measure after 16 ms.

The reference diode's gate resistor of 75 kΩ, which carried no current and
stood on the path to the false solution in one sample, is gone, and the nb
line is the iref pin itself.

The bench's PTAT voltage is a behavioural source. In one sample the
operating-point search drove itune, a pin with no load of its own, to an
overflow of Rf's model while the ``va`` buffer was still off. The itune pin
now has the same 1 GΩ with 1.5 pF as the other pins, and the PTAT voltage
is scaled by a unit source that source stepping would ramp with the
supplies. The pin's load moved the 320 Hz setting by 1.7%, and the tuning
voltages were shifted by +0.5 mV to put it back at 0.88 of target.

6. AC gain lost after source stepping
-------------------------------------

With ``gminsteps=0``, integrator A's share of the signal, then read from an
AC analysis at 1 kHz at the 100 Hz setting, came out with a gain of 0.003
in two of 30 samples at fast, and the ``loop`` bench read a loop gain of
-28 dB where it is 63 dB at the 1000 Hz setting at slow. The operating
points were normal. Without ``gminsteps=0`` the same decks gave a gain of
1.003 and a phase margin of 75°. The cause inside the simulator was not
traced.

Fix: ``gminsteps=0`` is gone, since the clamp diodes of the previous
section remove the false solution. The signal share comes from a 10 nA
tone at 1 kHz in a 12 ms transient, fitted over its last 6 ms, which does
not depend on an AC analysis.

7. Time step failure in overload
--------------------------------

One mismatch sample at slow stopped at 29.96 ms of the staircase with a
time step too small at a node of the bias tree. The staircase's last level,
140 nA, drives the filter far past its full scale of about 80 nA.

Fix: the last level is 120 nA, still above full scale at every corner and
sample seen (at most 84.5 nA), so the 1% THD crossing stays bracketed. The
failing sample then ran to its end.

8. Ripple sweep dropped its last point
--------------------------------------

``ac lin 2 1k 100k`` wrote the 1 kHz point only, and the post found no
100 kHz point.

Fix: one AC run a frequency.

9. Noise sweep short of the band
--------------------------------

The noise sweep ended at 10 kHz, and its last point fell at 9.46 kHz, so
the 20 Hz to 10 kHz integration was refused.

Fix: the sweep runs to 20 kHz.

10. Silent poly resistors in .noise
-----------------------------------

The body of res_xhigh_po is a behavioural resistor and makes no noise in
ngspice, so the first noise figure left out the degeneration, Rf and the
mirror degeneration.

Fix: the ``dynamic`` bench adds a noise twin across every poly resistor of
the filter (a plain resistor of the body's value and a noiseless
transconductance of minus its conductance), so that the operating point
stays the same. Dynamic range reads 57.7 dB at tt with the twins.

11. Resistor substrate on the supply
------------------------------------

The degeneration resistors of the PMOS mirrors and of the bias tree had
their substrate terminal on ``vdd``. The kit's resistor puts its parasitic
capacitance and its substrate voltage coefficient on that terminal, and the
drawn resistor sits over the p-substrate.

Fix: every poly resistor has its substrate terminal on ``vss``, and the
mirror unit has a ``vss`` port for it.

12. Degeneration as two series devices
--------------------------------------

The two halves of the degeneration were first two devices in series. The
node between them has no DC path other than the two bodies, and the
operating-point search settled on a solution far outside the rails.

Fix: both halves are drawn as one device of twice the length.

13. Loop bench missing its integrator
-------------------------------------

The ``loop`` bench instantiated only the integrator's halves. The sign-off
tool includes the listed cells that a deck instantiates by name, so the
halves were unknown and the bench failed.

Fix: a whole integrator with its loop closed sits beside the opened copies.
Its E levels are also the check that each opened copy sits at the same
operating point.

14. Planted fault invisible to the response rows
------------------------------------------------

The planted fault draws the 1/2 copy of the output mirror into CB as a full
copy. The ``response`` rows are taken against the measured cutoff, and with
the fault the response is a second-order high-pass of Q = 1 instead of
0.707. Its gain at ten times the cutoff rises by 0.05 dB and its attenuation
at a quarter of the cutoff rises from 24.0 dB to 26.5 dB, so neither
``passband_gain`` nor ``stopband_attenuation`` can fail.

Fix: the project's own row ``peaking`` bounds the largest gain of the
response above its gain at ten times the cutoff to 0.5 dB. Butterworth is
maximally flat and reads 0.005 dB at tt. With the fault it reads 1.25 dB, so
the fault is aimed at ``peaking``.

15. False operating point of the degeneration in an AC bench
------------------------------------------------------------

The ``tuning`` bench with 30 fixed-seed mismatch samples at tt put sample 8
on a false solution at the 1000 Hz setting. Integrator A's E node sat at
7775 V and its reference E at -3.1 V, and the cutoff read 33.4 kHz. The same
sample started normally from a supply ramp. Under the simulator's default
settings the same deck found the working point, so the sign-off tool's
``ngbehavior=hsa`` is needed to see it.

Cause: the kit's res_xhigh_po body conductance falls to zero near 7.7 kV
across the 1142 µm degeneration, and nothing on the E node bounds it above
``vdd``, so the operating-point search can settle there.

Attempts, in order:

- A p+ to n-well diode (sky130_fd_pr__diode_pd2nw_05v5, 1 µm²) from each E
  node to ``vdd``. Its DC current is zero and its capacitance 0.8 fF, yet the
  cutoff at the 320 Hz setting fell from 281.5 Hz to 240.6 Hz with 7% of
  peaking. A plain 0.8 fF capacitor or a diode to ``vss`` in its place left
  the response unchanged. The kit's model carries a series resistance of
  600 pΩ, which is the likely cause; it was not traced further.

Fix: each follower half has an off pfet_01v8 (0.42/1, gate and source on
``vdd``) whose drain junction sits on E and keeps it below ``vdd`` + 0.6 V.
The cutoffs are unchanged at tt, and all 90 samples at tt, slow and fast
then gave cutoffs within their limits. Every bench that starts from an
operating point now writes it and its post refuses the run when any node
lies more than 0.1 V outside the rails. On the old netlist this check named
the 7784 V node of sample 8.

16. Start-up figure from a dead filter
--------------------------------------

The start-up figure was the time to settle to whatever final value the
output reached. A start into a dead state read a few ms and met the row.
With the bias-tree slip of record 3 planted, the idle output stayed at
-0.04 nA at every setting, which the old figure would have counted as
settled.

Fix: after the supply ramp, a 4 kHz tone of 10 nA is applied at 20 ms at
each setting. The filter counts as started only when the tone passes within
1 dB of unity gain and the idle output lies within 2.4 nA of zero (4% of the
planned 60 nA full scale). A run that does not start reports the whole run,
24 ms, against the row's 20 ms. The slip fails the row at tt and slow. At
fast, leakage at 70 °C starts the tree and the filter passes the tone at
15.9 ms.

17. Trapezoidal ringing in the idle output
------------------------------------------

With the tone check added, the idle output at the 1000 Hz setting rang by
±1.8 nA at half the step rate (50 kHz at 10 µs steps, 125 kHz at 4 µs), so
it never settled within 1 nA. The ringing followed the step size, so it was
numerical.

Attempts, in order:

- Gear integration removed the ringing, but the start into the dead state of
  the planted fault then stopped on a too small time step at the tone's
  onset, and a crash does not count as a caught fault.

Fix: damped trapezoidal integration (``.option xmu=0.3``) with steps of at
most 4 µs in the ``startup`` bench.

18. Planted start-up fault not caught on the drawn core
-------------------------------------------------------

The bias-tree slip of record 3 fails the start-up row on the schematic at tt
and slow. With the drawn core extracted, the same slip starts at every
corner (9.4 ms at tt, 12.2 ms at slow, 6.9 ms at fast) and passes the tone,
so the planted fault is not caught.

Cause: in the slip the tree's off state is held by leakage alone. The
extracted wiring capacitance of the bias lines drags them with the supply
ramp and starts the tree. This says that the slip would likely start in
silicon too, not that the start-up check is weak.

Attempts, in order:

- A supply ramp of 1 ms in place of 10 µs. The slip still started, at
  9.5 ms at tt.
- A second start at the 100 Hz setting from the tree's off state with the
  supply already up: the operating point taken with pb held at ``vdd`` and
  nc at ``vss`` by ``.ic``, and both let go at the start. This caught the
  slip (the tone came through 102 dB down), but the working filter's
  transient stopped 1.3 µs after the release on a too small time step,
  with trapezoidal, damped trapezoidal and Gear integration alike, so it
  was not kept.
- The off state held by two conductances on pb and nc that decay to
  nothing after the supply is up, so that no ``.ic`` is needed. The
  working filter's transient stopped 34 µs in on a too small time step at
  the node between the pc diode's cascode and its nb unit, as in the
  attempt before.

The fault stays planted and is listed as a miss in the pending list. The
start-up bench is the ramp bench of record 16.

19. Supply ripple through the core's channel
--------------------------------------------

With the core first drawn, ripple at 100 kHz read 47.2 to 48.5 dB below
full scale against 64.4 to 71.0 dB on the schematic. The row still held,
but most of the margin was gone.

Cause: the core's routing channel ran the ``vdd`` track between the CB and
nb tracks, which put 31.5 fF from ``vdd`` on CB and 32.2 fF on nb. nb is
the gate line of every NMOS sink, so the ripple reached the output through
the sinks.

Fix: ``vdd`` runs at the top of the channel beside the PMOS gate lines pb
and pc, which follow it anyway. The coupling from ``vdd`` to CB and to nb
left the extraction's list of large pairs, and ripple at 100 kHz reads
65.1 dB at tt.

20. itune at -11 kV after a supply ramp
---------------------------------------

``make mismatch`` read a DC margin of -5.8 nA in sample 10 at slow. Integrator
A took only 0.2 nA of either input step, yet the 1 kHz tone passed at unity
gain. A rerun of that sample, with the nodes saved, showed the tuning block
on a false state after the supply ramp: ``itune`` at -11.3 kV and ``va`` at
2.76 V, with integrator A's E node pulled to ``vss``.

Cause: ``itune`` carries only the M5 gates, Rf and the pin, and the off PMOS
added on it for record 15 bounds it above but not below, so Rf's body could
sit across its false solution in a transient too.

Fix: an n+ diode (sky130_fd_pr__diode_pw2nd_05v5, 1 µm²) from ``vss`` to
``itune`` in the tuning block. The 30 samples at slow then gave a DC margin
of 13.9 nA or more.

21. Layout traps of the drawn core
----------------------------------

Each trap below was met while drawing the core, and the scripts now avoid
it.

- Every ``sky130::*_draw`` generator of this Magic version draws at the
  origin of the edit cell, whatever the box. Each device is drawn into a
  scratch cell, placed as an instance and flattened.
- Metal and vias drawn over generator instances gave 88 abutment and 125
  overlap errors in Magic. The capacitor units are flattened into their
  cell before any wiring.
- A second run of a block script loaded the cell left by the first run and
  drew over it, and DRC found capacitor errors that the script did not
  draw. Each script empties its cell after loading it.
- A snake resistor whose segment length is off the 0.02 µm grid extracts
  up to 1.5% long. Segment lengths stay on that grid, and n segments of
  length l extract as n l + 0.13 (n - 1) + 1.2 µm.
- Metal3 within 1.34 µm of a MIM top plate fails capm.11, and a via stack
  0.95 µm above the plate failed capm.2b. Tracks end clear of the plates,
  and the top-plate via stacks stand 1.45 µm off.
- A plain checkerboard on the 8 by 11 grid put CA's centroid 0.045 row
  below the middle. The units at rows 4 and 5 of both edge columns are
  swapped, which makes the centroids equal with 17 edge units each.
- Metal5 straps 3 µm wide over the other net's top plates gave 1.16 pF
  from CA to CB. Straps of 2 µm give 0.90 pF.
- A global Tcl array of one block script broke the core script that
  sources it. Each script keeps its state in its own namespace or prefixed
  array.
- Magic crashed after deleting the current edit cell. The array cell is
  loaded before its scratch cells are deleted.

22. Benches broken by the block changes
---------------------------------------

- After M1, M4 and M5 were split into fingers, the loop gain above about
  10 MHz came out exactly zero at some points, ``db()`` stopped the loop
  bench, and ngspice went on with the previous copy's vectors. The
  magnitude now has a floor of -240 dB. The margins moved by at most 0.12°.
- Moving the ``va`` buffer's gate level into its own subcircuit renamed
  the T-level node, and its noise twin hung on a floating node, so
  ``.noise`` aborted at slow and fast and dropped the twin at tt. The gate
  level stays in ``tuning``, and a test now holds every twin inside the
  core to a net of the extracted netlist.

23. Model against the transistors
---------------------------------

Figures here are from ``signoff sim signoff/highpass.toml model`` at the
three corners, with the model compared with the whole filter on the
extracted core.

- A straight line of ln n against Va - Vb over ±80 mV put the model's
  cutoff at the 320 Hz setting 2.8% low at tt. The slope of the steering
  pairs differs by about 7% between the two ends of the sweep. The model
  now carries a square term in its tuning law, and the worst error fell
  to 0.8%.
- A tanh limit sized by the integrator's static swing at 1% THD (0.26 V)
  put the model's full scale near 210 nA against the transistors' 79 nA,
  and its DC limit near twice theirs. A 1 kHz tone through the mirrors
  with the loop held open gave 0.9% THD at 79 nA, while their static
  transfer gave 0.07%, so the distortion at full scale is dynamic. The
  input pin's diode law with the pin and pad capacitance makes most of
  it. The model now carries the input diode and its capacitance, measured
  at three currents, and a limit that rails at the integrator's measured
  limit, with an order that keeps 1% THD at the measured swing. Its full
  scale reads 92 to 96 nA against 76 to 81 nA on the transistors, since
  the S node's own nonlinearity is left out.
- Integrator A rails at about +83 nA at rest, but on the other side its
  output keeps rising past 1.5 µA within the sweep, and the first limit
  fit refused the sweep. The model's limit is symmetric and taken from
  the side that rails.
- The model's own testbench read fc_100 127 Hz. Its operating point had
  CB at -1.8e36 V, because the limit's |u|^p had no derivative at u = 0
  and the pure integrators had no DC path once a limit went flat. The
  limit is now taken as (u² + 1e-24)^(p/2), and 1 pS leaks hold CA and CB.
- The block testbench sees 1.7 nS on CA at tt. Applied to the model, it put
  a zero near 3 Hz and the cutoffs 1.4% to 3.3% high, while the
  transistors' stopband falls at 40 dB a decade down to 5 Hz. The
  conductance is measured by the blocks testbench but not applied.
- After earlier analyses in one deck, ngspice did not name the noise
  spectrum plot ``noise1``. The deck sets the plot before the integrated
  noise with ``setplot previous``. A vector named ``step`` was refused in
  a control loop, and a counter made before an analysis was not found in
  the plot after it, so each tuning point names its files by its current.

24. Rf drawn at twice its length
--------------------------------

The planted model fault first drew the 48-segment Rf snake into the buffer
capacitor. The ``itune`` via landed on the capacitor's bottom plate, and
``signoff extract`` reported ``vss`` shorted to ``itune``. The patch places
the capacitor after the ``itune`` diode, and the patched core passes DRC
and LVS with Rf extracted at 364.4 µm.

25. Negative input DC at the 100 Hz setting
-------------------------------------------

The transistor run of ``make transistor-sweeps`` steps the input DC in
8 nA stairs under tones of 2 nA at 1 and 2 kHz. Positive DC rails
integrator A at +23.6 to +26.9 nA over the corners. Negative DC keeps the
output DC within 1 nA down to -96 nA, but from about -31 nA the 1 kHz tone
falls by more than 1 dB (12 dB at -96 nA), more than the 2 kHz tone, and
beyond -100 nA the input diode turns off. The cause was not traced.
Integrator A's negative side keeps rising instead of railing (record 23),
which fits a cutoff that moves up. The datasheet states the input DC range
as -31 nA to +24 nA at the 100 Hz setting, and no row holds it.

26. Resistor implant lost from the macro's GDS
----------------------------------------------

The first macro failed LVS with the four core resistors read as
res_generic_po. The top script wrote ``core.gds`` and then
``highpass.gds`` in one Magic session, and the second write left the
xhigh_po implant (79/20) out of every cell that the first had written, so
the core's snakes lost it while the periphery's kept it. The macro's GDS is
now written once, and ``core.gds`` is cut out of it by ``layout/cell_gds.py``
with KLayout's Python module. Both pass LVS.

27. Summing node above its capacitance budget
---------------------------------------------

The plan keeps S under 20 fF to ``vss`` with its wiring. The extracted macro
reads 35.6 fF. The blocks alone account for 20.5 fF (the core 10.0 fF, most
of it integrator A's output trunk, the input mirror 5.6 fF and the output
mirror 5.0 fF), and the top cell's path from the mirrors to the core's S
track adds about 15 fF. A metal4 shield on ``vdd`` under the whole metal5
path took the figure from 40.5 fF to 37.2 fF at 3.6 µm wide and to 34.2 fF
at 8 µm, since the extraction keeps most of the metal5 fringe on the
substrate.
Ripple runs at tt on the extracted macro showed that the budget's reason
does not hold here: 20 fF added from S to ``vss`` raised the 100 kHz
rejection from 40.8 to 42.3 dB, 50 fF to 45.0 dB, and 20 fF from S to
``vdd`` left it at 40.8 dB. The shield stays, the figure is stated, and no
row holds it.

28. Supply ripple at 100 kHz on the whole extracted filter
----------------------------------------------------------

With the periphery drawn, ``ripple`` at tt read 40.8 dB at 100 kHz against
65.1 dB on the extracted core with schematic periphery. The extracted core
alone with the schematic periphery read 49.1 dB, so both the core's new
channel and the periphery's wiring took part. One-point AC runs of the
extracted netlist at 100 kHz, each with one line held quiet by a large
capacitor, named the cause: nb (the ``iref`` line, gate of every NMOS sink)
carried 0.23 mV of ripple, and holding it alone gave 57.5 dB. nb lay beside
pb in the core's channel (41 fF) and beside ``vdd`` and nc in the bias
tree's channel (24 and 28 fF), and va lay beside pc. The channels were
reordered: nb between CA and CB in the core, at the bottom of the bias
tree's channel beside ``vss``, and beside ``vss`` in the top cell's channel,
with va and ``itune`` away from the PMOS gate lines. The rejection then read
46.2 to 46.7 dB at 100 kHz over the three corners. What is left comes from
nb's remaining coupling to pb and ``vdd`` inside the integrators and the
bias tree (21 and 17 fF) and from the PMOS gate lines themselves, which lag
``vdd`` by 1 to 2.8 mV of the 20 mV.

29. Noise twins on unnamed nets
-------------------------------

On the first run of the whole extracted filter, ``dynamic`` and ``model``
stopped with ngspice exit code -6. The twins of the output mirror's
degeneration resistors named the unit sources (``xoutput_xd1_a`` and so
on), but LVS cannot tell alike units apart, so the extraction left those
nets unnamed and each twin hung on a floating node of its own. The output
mirror now labels each unit's source with its schematic name, and the top
cell repeats those labels on a patch of the same metal, because the
macro's extraction keeps the top cell's labels alone. A test checks every
inner node that a bench, a post script or a twin names against the
extracted macro and core.

30. Planted faults of the drawn blocks
--------------------------------------

The planted faults ``half_copy_full`` and ``pb_cascoded_by_nc`` patched only
the schematic. With the output mirror and the bias tree drawn, a patched
copy would fail LVS, which stops every bench and is no catch. Each patch
now draws its change too: the output mirror's right-hand dummy column
becomes the second CB unit with its sink, and the bias tree gains the two
nc cascodes of the pb diode. Both patched macros pass LVS, and the first
peaks the response by 1.26 dB at tt.

31. Slips while drawing the periphery and the core repairs
----------------------------------------------------------

Each of the following was found by the block's own DRC or LVS run and
mended before the block was assembled.

- A clamp diode's ring abutted the tap stripe under the output mirror's
  snakes (licon.2). The diode moved 0.3 µm clear and its ring joins the
  stripe on local interconnect.
- A shared helper that moved the PMOS cascode gate contact to the lower
  strip also moved the NMOS cascodes' contacts off the nc line, and LVS
  found the nc gates open. The strip side is now a parameter.
- S in the output mirror first read 10.4 fF to ``vss``, because its gates
  sat within 8 µm of the well edge, which the extraction counts as fringe
  to the substrate. The well reaches 7.6 µm above the unit row (5.0 fF).
- The source and drain stubs of a turned w = 1 µm PMOS dummy put their
  via2 pads 0.1 µm apart on one track (met2.2). The stubs are joined into
  one strip.
- The bias tree's channel with one track a net needed 22 tracks. Local
  nets now share tracks (13).
- The five-device nc stack of w = 0.5 µm cannot go through the row helper
  turned, since its taps are 0.25 µm apart. It is drawn on its own.
- The T-level resistor's entry in the tuning table read ``tr va`` instead
  of ``tr vss``, and LVS found two Rf ends on va.
- The first table-driven tuning block ran every shared track back to a
  spine, and va reached 260 fF and xa 153 fF. va and ``itune`` now drop from
  Rf's ends (213 and 129 fF).
- Mirrored channel tracks alone left T to va at 4.2 against 1.6 fF in the
  two halves, because each T trunk sat beside a different tuning port. Both
  T trunks stand together past the last port (1.51 against 1.57 fF).

32. The model's pins, supply and reference
------------------------------------------

Figures here are from ``signoff sim signoff/highpass.toml model`` at the
three corners, whose ``filter`` testbench steps the supply of the extracted
macro and turns its reference off.

- Below about 0.9 V of supply the transistors' gain at 4 kHz does not fall
  steadily. With the output node held at 0.9 V, the output PMOS drain
  junctions power the filter from ``iout`` (136 µA at tt and 462 µA at fast
  with ``vdd`` at 0 V), and the gain reads 1.99 at tt and 6.2 at fast
  there. The model's supply gate is therefore fitted to the first crossings
  of 90% and 50% of the gain from the top of the sweep, and what lies
  below is left out. The output junction is modelled on its own from the
  forward currents at 0.3 V and 0 V of supply.
- The first reference diode of the model carried 1 pA at 0 V, so with the
  reference off the model drew 0.16 nA against the 0.13 nA of the
  transistors. The diode's law now has its value at 0 V subtracted.
- The junction law fitted to forward currents has a slope of 53 to 63 mV,
  so its saturation current of 10 pA flowed backwards out of ``iout`` in
  operation. Its reverse side is faded out, and the output carries
  0.8 aA at rest.
- The reference pin's pad takes 0.58 nA of the 100 nA, so the model's bias
  share first read 0.994 in the very testbench whose parameters it holds,
  and its supply current 0.6% low. The card's reference current is the
  diode's own, the pad's share taken off.
- In the ngspice control language, a vector made with ``let`` belongs to
  the current plot, and the next analysis starts another, so the reference
  level computed before its operating point was not found after it. The
  value is carried in a ``set`` variable instead.

33. The model's noise and full scale
------------------------------------

Figures here are from ``signoff sim signoff/highpass.toml model`` at the
three corners and from transient runs of the extracted macro at tt.

- The model's noise was a white and flicker fit to the whole filter's
  output, added at ``iout``. That cannot carry the nb line's noise, which
  the loop cancels at the output at low frequency because CB's sink and
  the output sink share the line, nor the high-pass shaping of the noise
  at S, so it read 4.0 against 1.8 pA/√Hz at 20 Hz. The noise now comes
  from the ``noise`` testbench with the loop open, and the model's own
  ``.noise`` is compared with the transistors'. With the sign of the nb
  line's output share turned round, the model reads 2.1 dB high, so the
  correlation matters.
- The kit's flicker noise falls as 1/f^0.84 here. A fit with plain 1/f was
  10% off, so each density carries its own slope.
- The full scale was said to be set by the S node with no run behind it.
  With CA and CB held the 1% point stays at 78.1 nA (78.0 nA closed), and
  at 100 Hz the THD at 75 nA falls about eightfold, so the distortion is
  dynamic and comes from the mirrors: the input and S nodes charge their
  capacitance through diodes whose current falls at the trough of the
  tone. The S pole moves from 34.5 kHz to 52.9 kHz as the S current goes
  from 40 nA to 130 nA. The model now lets part of the S node's time
  constant grow as one over its current, which leaves it 0.5 dB high at
  tt and 1.3 dB at fast, where a third harmonic of the mirrors remains.

34. Sweeps, pins and build targets
----------------------------------

- The model sweeps had no pad on ``itune``, so about 0.5 nA of a tuning
  current near zero was missing and every model curve read 1.5% to 2.4%
  high. The benches and the sweeps now include one pins file.
- ``cutoff_hz`` took the largest gain of a sweep cut short as its passband
  and returned a cutoff without error. It now refuses a sweep whose top
  end still rises.
- A compiled model copied with a newer time stamp than the Verilog-A
  source that had just changed was taken as current by make, and the
  model showed the old sign (-0.995 in the passband). Figures of that
  run were thrown away, and the model was compiled again.
- ngspice 45 looks for a relative ``.include`` in the folder of every file
  that it has read before the including file's own, so a stray copy of
  the project supplied an old pins file once. The sweeps copy each card
  into the run folder.

35. The pins while the supply is low
------------------------------------

Figures here are from ``make datasheet-runs`` at the three corners on the
extracted macro.

- Until ``vdd`` reaches 0.71 V to 0.89 V the bias tree cannot sink the
  reference current, so an ideal 100 nA source drives the ``iref`` pin to
  9.9 V to 13.7 V in simulation, far beyond the 1.95 V that its gates
  take. No clamp is drawn. The datasheet asks for the reference to start
  after ``vdd`` has passed 0.9 V, or to come from a source that cannot
  rise above 1.95 V, such as a mirror on the same ``vdd``.
- With the output node held at 0.9 V and ``vdd`` low, the output PMOS
  drain junctions conduct, 462 µA at fast with ``vdd`` at 0 V, and the
  filter is powered backwards from ``iout``. The datasheet asks for
  ``vdd`` to come up before the output node. No circuit change is made.
- The fast corner's 1.98 V lies 30 mV above the 1.95 V to which the kit's
  documentation models its 1.8 V devices. The figures at fast use the
  models there as they are, and the datasheet says so.
- The full scale falls to 33.7 nA at the 100 Hz setting (fast) and
  36.4 nA at the 1000 Hz setting, against about 78 nA at 320 Hz. At the
  100 Hz setting the output clips, and at the 1000 Hz setting the THD
  rises steadily with level; the cause there was not traced. The
  datasheet states both.
