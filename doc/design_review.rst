Design review
=============

The plan of the filter was reviewed before design work began. The reviewers
worked concrete failing cases through the plan by hand from the kit's model
files, and each finding was fixed in the plan or answered with a reason. The
table below keeps each finding with its severity, its fix, the bench or run
that covers it and its result in this release. Results of R1 to R11 are
from the whole ``signoff run`` of the first cut on 2026-12-22, on the
schematic with estimated wire loads, unless the entry says otherwise. The
README's results table gives the figures of the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - R1
     - Ripple at 100 kHz through the source capacitance of a PMOS input
       diode on ``vdd``, 14 to 16 dB below full scale.
     - serious
     - NMOS input diode referred to ``vss``, PMOS output mirror with its
       diode on S, NMOS sinks, cascoded and degenerated PMOS sources, gate
       lines bypassed to their rail.
     - ``ripple`` at every corner, 1.5 pF at ``iin``
     - met: 64.4 to 71.0 dB at 100 kHz, 69.3 to 70.4 dB at 1 kHz
   * - R2
     - Output offset of 5.6% of full scale with 40 µm² lvt copies.
     - serious
     - NMOS copies and sinks of 80 µm², lvt copies of 100 µm² degenerated
       by 2 MΩ of res_xhigh_po (0.1 V).
     - ``offset``, 30 fixed-seed samples
     - met: sigma 2.25% at tt
   * - R3
     - DC at S rails integrator A at the 100 Hz setting in 7% to 27% of
       parts.
     - serious
     - 1 GΩ with 1.5 pF source, mismatch at S cut by the areas of R2, n
       centred on 1 so that A carries about 25 nA at the 100 Hz setting.
     - ``offset`` prints ``dc_margin_na`` (project row ``dc_margin``);
       ``highpass`` applies a 2 nA step
     - met: ``dc_margin`` 14.6 to 21.9 nA over 30 samples at tt; the
       2 nA step is rejected by 72 to 90 dB
   * - R4
     - Cutoff at 70 °C is 11% to 12% above the simulation, since ngspice
       drops the resistor's temperature coefficient.
     - serious
     - Typical cutoff centred at 0.88 of target, tuning range centred on
       n = 1, the model applies the coefficient.
     - ``tuning`` at every corner; the model's temperature sweep
     - ``tuning`` met at every corner; the model's temperature sweep
       (``make sweeps``) puts the silicon estimate at each corner's own
       temperature inside ±40% (table ``corner_cutoff`` of the long sweeps)
   * - R5
     - NMOS headroom at the fast corner shrinks full scale by 3.5 dB.
     - serious
     - I1 covers the fast-corner swing and the DC at S with 30% left in M4,
       M2 long (10/4) in weak inversion, a level shifter from X to M2's
       gate.
     - ``dynamic`` at the fast corner; ``loop``
     - met: full scale 75.9 nA and dynamic range 57.0 dB at fast, phase
       margin 67.9° at fast
   * - R6
     - The offset bench alone takes twice the CPU budget.
     - serious
     - One staircase transient a sample gives the idle output and the full
       scale.
     - the CI run time
     - met: with the drawn core, the whole CI run from a fresh clone took
       276 s to 349 s on 8 cores in three runs (132 to 147 s on the first cut's schematic),
       and 589 s to 701 s in three runs once the model bench and the Rf
       fault were added,
       against the 15-minute budget
   * - R7
     - 2 pF capacitor units cannot be drawn by the generator.
     - minor
     - 44 units of 30 µm by 30 µm a capacitor.
     - LVS of the drawn core
     - met: the drawn core holds 44 units of each capacitor in a
       checkerboard and matches LVS; one unit of CA wired to CB (45 against
       43) fails LVS as a planted fault
   * - R8
     - Body effect and slope factor treated as one factor.
     - minor
     - Two factors budgeted separately.
     - ``tuning``; block benches of the model
     - the settings moved to -46.9, +0.5 and +48.8 mV; the model bench
       measures the follower gain times the half degeneration (0.83 to
       0.85) and the slope factor (1.60 to 1.63) at each corner from
       block testbenches of the drawn core
   * - R9
     - Phase margin taken at rest reads high against the loaded loop.
     - minor
     - ``loop`` measures at rest and with E forced to both ends of its
       full-scale swing (±0.135 V).
     - ``loop`` at every corner
     - met: worst 67.9° (fast), 69.5° (tt), 71.1° (slow)
   * - R10
     - Noise of shared bias lines and of I1 under-weighted.
     - minor
     - Noise table restated.
     - ``dynamic``
     - met: 57.0 to 58.0 dB, with poly resistor noise added by twins
   * - R11
     - Tone amplitude of the main-function bench unbounded.
     - minor
     - 10 nA per tone and a 2 nA step.
     - ``highpass``
     - met: rejection 37.4 to 46.8 dB

Review of the first cut
-----------------------

The first cut was read as netlists, benches and waveforms and run again at
the crossings of the ranges. The layout and model plan was then reviewed
against the as-built circuit. The findings are kept in the table below in
the same form. Results are from the whole ``signoff run`` on the extracted
core that the README's results table gives, unless the entry says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - R12
     - The start-up figure was the time to settle to whatever final value
       the output reached, so a start into a dead or railed state met the
       row.
     - serious
     - After the supply ramp, a 4 kHz tone of 10 nA at 20 ms at each
       setting. Started means the tone passes within 1 dB and the idle
       output lies within 2.4 nA of zero. The bias-tree slip of failure
       record 3 is planted as a fault.
     - ``startup`` at every corner, and its fault
     - met: 8.8, 11.5 and 6.5 ms at tt, slow and fast, every setting
       started with the tone within 0.3 dB. The planted slip fails the row
       on the schematic at tt and slow, but starts at every corner with the
       drawn core, and stands as a listed miss (failure record 18)
   * - R13
     - The ``va`` buffer is a feedback amplifier whose load current
       reverses between the 100 Hz and 1000 Hz settings, and no bench
       showed its stability.
     - serious
     - ``loop`` opens the buffer's loop at its shunt drain too, at the
       three settings, with the opened copy loaded as in the core.
     - ``loop``
     - met: the ``va`` buffer is now the worst loop, 67.1°, 70.1° and
       63.0° at tt, slow and fast, at the 1000 Hz setting
   * - R14
     - ``loop`` forced E by ±0.135 V, derived for 60 nA of full scale,
       where 76 to 81 nA was measured.
     - minor
     - ``dynamic`` prints the E swing at full scale, and ``loop`` forces
       the largest of the three corners with 20% added.
     - ``loop``
     - met: the E swing at full scale reads 0.127, 0.116 and 0.137 V at
       tt, slow and fast (0.150 V at the ss_low_rc crossing), and ``loop``
       forces ±0.18 V
   * - R15
     - Two instances of ``input_mirror`` shared the name ``xdc``, and two
       decks did not set one thread.
     - minor
     - Unique names, and one thread in every deck.
     - LVS of the core; reading
     - fixed, the clamp diode is ``xclamp`` and the cascode ``xdcas``;
       every deck now sets ``num_threads=1``
   * - R16
     - Helper benches with ideal bias stand-ins and an absolute kit path
       stood outside CI.
     - minor
     - Deleted. The model's block benches come with the model.
     - reading
     - deleted
   * - R17
     - The model fault "Rf at half its width" can be neither drawn nor
       caught.
     - serious
     - Rf at twice its length (364 µm) in schematic and layout alike.
     - the model fault, planted as two entries on one patch
     - met: the patch draws Rf as a 48-segment snake that extracts at
       364.4 µm, and fails ``fc_100`` (26.6 Hz at tt, ``signoff sim`` of the
       tuning bench on a patched copy) and the project row
       ``model_fc_100`` (the model's own cutoff, from the Rf that the
       model bench measures); both entries are caught
   * - R18
     - The model applied the resistor coefficient that ngspice drops, so
       its cutoff would read 12% to 25% high at the extreme corners.
     - serious
     - The agreement run uses the temperature behaviour that ngspice
       simulates, and the coefficient enters only the silicon estimate.
     - ``model``; the temperature sweep
     - met: the model bench sets the coefficient to zero and agrees with
       the transistors within 0.42% to 0.54% at the three corners in the
       CI sign-off run of 2026-12-23 (model against the extracted core); the
       temperature sweep applies -2.5e-3/K to the degeneration and to Rf
       and the bench resistor together
   * - R19
     - The follower loops cannot be opened in the extracted core, whose
       layout ties M4's drain to E.
     - serious
     - ``loop`` keeps opened schematic copies of the integrator halves and
       the ``va`` buffer, with the extracted wiring capacitance of E, X,
       ``va`` and ``xa`` added, and its figure is from the schematic.
     - ``loop``; a test that holds the added values to the extraction
     - met: the copies carry 57 and 62 fF on E, 96 and 98 fF on X,
       192 fF on ``va`` and 105 fF on ``xa``; the figure is marked as from
       the schematic copies
   * - R20
     - Noise twins named hierarchical nets inside the core, which the flat
       extracted netlist lacks, so a twin would hang on a floating node.
     - serious
     - The twins name the extracted nets (``xinta_ecap``).
     - ``dynamic``; a test that every twin net is in the extraction and a
       test that each twin adds its 4kT/R
     - met: the twins name ``xinta_ecap`` and the like, both tests pass,
       and the dynamic range reads 56.9 to 57.9 dB
   * - R21
     - With the core listed, its children's subcircuits and the ideal wire
       loads of ``core.spice`` stood in the way of LVS.
     - serious
     - The core's entry lists its children's files, and its wire loads
       left ``core.spice``.
     - ``signoff extract``; LVS of the core
     - met: ``signoff extract`` and LVS of the core match, and
       ``core.spice`` has no wire-load instance
   * - R22
     - The input DC that the filter strips is stated nowhere, and is
       asymmetric at the 100 Hz setting.
     - minor
     - The datasheet states it at each setting from the model, checked by
       one transistor run.
     - the long sweeps; the datasheet
     - met: the model strips +28.0 and -26.9 nA at the 100 Hz setting at
       tt (``make sweeps``). The transistor run at the 100 Hz setting
       (``make transistor-sweeps``) rails integrator A at +23.6 to +26.9 nA
       over the corners, and on the negative side keeps the output DC
       down to -96 nA but loses more than 1 dB of a 1 kHz tone from
       about -31 nA. The datasheet gives both
   * - R23
     - The upper band edge near 48 kHz is stated nowhere.
     - minor
     - The datasheet states it at each corner.
     - the long sweeps; the datasheet
     - met: 45.0 to 47.6 kHz at the 320 Hz setting on transistors, and
       44.9 to 47.5 kHz from the model over the settings
   * - R24
     - An AC bench took a false operating point (integrator A's E at
       7.8 kV) in one mismatch sample and reported a dead filter.
     - serious
     - An off PMOS on every E node, on the T level and on ``itune``, whose
       drain junction keeps the node below ``vdd`` + 0.6 V. Every bench
       that starts from an operating point writes it, and its post refuses
       the run when a node lies more than 0.1 V outside the rails. Project
       rows hold the three cutoffs in each of 30 samples at tt.
     - ``tuning`` with 30 samples; every AC, noise and transient bench
       that starts from an operating point
     - met: all 30 samples at tt hold the three cutoffs (85.9 to
       92.3, 272.6 to 287.8 and 847.2 to 911.2 Hz), and 30 samples each at
       slow and fast also held them (``make mismatch``). The check named
       the 7.8 kV node on the old netlist, and later found ``itune`` at
       -11 kV after a supply ramp, which led to the n+ diode on ``itune``
       (failure records 15 and 20)
   * - R25
     - Supply ripple above 1 MHz reaches the output through junction and
       overlap capacitance, about 16 dB below full scale at 10 MHz.
     - minor
     - The datasheet states the rejection from 10 Hz to 10 MHz. A circuit
       cure is weighed after the specification is built.
     - the long sweeps; the datasheet
     - stated: on transistors the rejection stays above 49 dB up to
       100 kHz and falls below 40 dB from about 1.2 MHz, to 15.1 to 17.3 dB
       at 10 MHz. No circuit cure has been made, and the datasheet says
       that the supply must be filtered above 1 MHz

Review of the drawn core, the model and the datasheet
-----------------------------------------------------

The drawn core, the model and the datasheet were reviewed as layout,
netlists, decks and documents, and the IP was tried as a chip integrator, a
new user and a system designer would. The findings and their fixes are kept
below. Results are from the whole sign-off of the extracted macro that the
README's results table gives, unless the entry names another run. R42
belongs to the extended temperature range, which this release does not
build yet.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - R26
     - The IP cannot be placed in a chip: only the core is drawn, ``iin``,
       ``iout`` and ``iref`` are in no layout, the core has no boundary, no
       abstract and no obstruction over CA and CB, and its supplies are
       single 1 µm tracks.
     - serious
     - The whole filter drawn as the macro ``highpass``: the periphery in a
       row above the core, a 5 µm ``vss`` ring over a substrate tap and a
       5 µm ``vdd`` ring inside it, the six pins on the top edge, a fixed
       boundary and a LEF written by Magic that obstructs every metal
       layer over the rest.
     - ``signoff/highpass_ip.toml`` (DRC, LVS, LEF, one row)
     - met: SIGNOFF PASS, with the LEF check passed; 618.00 µm by
       522.82 µm (0.323 mm²)
   * - R27
     - The cutoff is centred on an extraction that counts 79 fF of metal4
       over metal3 on every MIM unit, so CA and CB extract about 4.5%
       high.
     - serious
     - The silicon estimate removes 44 × 79 fF from each of CA and CB and
       uses the simulated resistor coefficients (R46). The degeneration is
       re-centred when the extracted corners and that estimate keep
       unequal margin.
     - ``tuning``; the temperature sweep; the datasheet
     - met: the worst extracted margin (slow, 1000 Hz setting, 672.8 Hz
       on the extracted macro) and the worst silicon margin (fast at 70 °C,
       1000 Hz setting, 1316 Hz) were 7.3 and 8.4 points of the ±40%, so
       the degeneration was shortened from 1068 µm to 1062 µm (+0.56% on
       every cutoff). They now read 676.6 Hz and 1324 Hz, 7.7 and 7.6
       points (``signoff sim`` of ``tuning`` at slow and the temperature
       sweep on the model with the macro's block-bench parameters). The
       mismatch runs at slow and fast, repeated after the change, keep
       every cutoff inside its limits (651.5 Hz and 1208.7 Hz at the
       1000 Hz setting in the worst samples)
   * - R28
     - CB fails the antenna rule on the core (ratio 1020 against 400 at
       metal5), because inside the core it reaches only gates and plates.
     - serious
     - A 0.45 µm by 0.45 µm n+ diode to ``vss`` on every net that reaches
       only gates and plates inside its cell (cap, ref, va, vb, nb, pb and
       pc in the integrator, pb and pc in the tuning block, nc, pbd and pcl
       in the input mirror), and ``make antenna`` in CI.
     - ``make antenna``
     - met: no violation on the macro or the core. Magic's rules count any
       diffusion that is not a transistor as a tie-down, so the check
       shows that a diode is there, not its size
   * - R29
     - No substrate isolation where it matters: the tuning block draws
       its devices without a guard, and the degeneration snakes lie over
       bare substrate.
     - serious
     - A p tap ring on ``vss`` around every block of the core and the
       periphery, guard rings on every transistor, taps on both long sides
       of every snake, and the macro's ring over a substrate tap.
     - reading; ``ripple`` on the extracted macro
     - met by drawing. ``ripple`` at 100 kHz reads 46.2 to 46.7 dB on the
       extracted macro (``signoff sim`` at each corner), down from 60.6 to
       65.3 dB on the extracted core with the schematic periphery, because
       of coupling into nb that the periphery's wiring adds (failure
       record 28)
   * - R30
     - The drawing helpers are written four times in three styles on two
       grids, and the tuning block places by hard-coded offsets.
     - minor
     - One helper file, ``layout/draw.tcl``, sourced by every block script,
       and placement from tables in every block.
     - ``duplicates``; reading; DRC and LVS of the core
     - met: ``duplicates`` finds no procedure repeated between layout
       scripts (one shape-alike pair stands within the bias tree's
       script), and the core passes DRC and LVS
   * - R31
     - nc runs the width of the channel to no device, pc runs beside ref,
       and the integrator's tracks sorted by name make its two halves
       unequal (T 7.3 against 2.0 fF to va).
     - minor
     - nc leaves the core, the channel is ordered by sensitivity, and both
       halves are wired alike.
     - extraction
     - met: T reads 29.0 and 32.3 fF in all (1.51 and 1.57 fF to va), E
       55.9 and 60.5 fF (2.24 and 2.53 fF to va), X 95.1 and 98.9 fF, for
       the signal and reference halves of each integrator in the
       extracted macro. pc still lies beside ref
   * - R32
     - The model's output has the opposite sign to the transistors'
       (+1.006 against -1.0008 at 3.15 kHz), and the agreement compared
       magnitudes only.
     - serious
     - The model's output current leaves ``iout`` for a positive input,
       and the ``model`` bench compares the complex gain at ten times the
       transistors' cutoff, read from both sweeps as they are.
     - ``model``, project row ``model_gain_error`` (at most 5%)
     - met: 2.30%, 1.45% and 3.69% at tt, slow and fast (1000 Hz setting
       worst, ``make model-cards`` of 2026-12-23); a flipped sign reads
       about 200%
   * - R33
     - With ``vdd`` at 0 V or no reference, the model gave the same cutoff
       and noise and drew 1.83 µA.
     - serious
     - The model's ``iref`` pin is the reference diode, every standing
       current, the limit and the signal paths scale with its current,
       a supply gate fitted to the transistors' gain against supply closes
       them, the supply current follows both, and the output junction into
       ``vdd`` is modelled from the transistors' forward currents.
     - a test of the model with ``vdd`` at 0 V and with ``iref`` off
     - met: the gain falls below 1e-3 in both states, the supply current
       with no reference equals the card's off current (0.129 nA at tt),
       and with ``vdd`` at 0 V the output takes the junction's 136 µA
       (failure record 32)
   * - R34
     - The model could not be used as shipped: no committed parameters,
       stale defaults, and a datasheet deck that included a file no clone
       has.
     - serious
     - Cards for tt, slow and fast written by the ``model`` bench and
       committed by ``make model-cards``, the model's defaults set to the tt
       card, the bench's comparison of its card with the committed one,
       and a complete deck in the datasheet that a test runs.
     - project row ``model_card_drift`` (at most 1%); a test of the
       datasheet's deck with no kit and no sign-off tool; a test that the
       defaults equal the tt card
     - met: the deck gives 88.92, 283.53 and 882.03 Hz against the tt
       card's 88.91, 283.62 and 882.25 Hz
   * - R35
     - The model's noise was a fit to the filter's own ``.noise``
       (4.0 against 1.8 pA/√Hz at 20 Hz), and its full scale read 94.5
       against 79.3 nA with no run behind the stated cause.
     - serious
     - Noise densities from the ``noise`` testbench with the loop open
       (each node's own blocks, the integrators referred to their
       capacitors through their gain, the nb line as one shared source),
       summed by the model's own ``.noise``. The full scale was traced to
       the mirrors' dynamic distortion at the input and S nodes, and the S
       node's time constant now grows in part as one over its current.
     - ``model``, project row ``model_noise_error`` (within ±1 dB)
     - met: -0.06, -0.03 and -0.09 dB at tt, slow and fast. The model's
       full scale reads 85.0, 85.5 and 85.6 nA against 78.0, 79.7 and
       73.8 nA on transistors (``make sweeps``); the rest at fast is a
       third harmonic of the mirrors that is left out and stated
   * - R36
     - The sweeps lacked the pad on ``itune``, so every model curve read
       1.5% to 2.4% above the results table.
     - serious
     - One pins file for the benches and the sweeps, only the matched
       resistor differs; the pin table states the source impedance at
       ``itune`` and its effect; the silicon estimate carries the heads'
       coefficients too.
     - ``make sweeps``; the datasheet
     - met: the sweeps' cutoffs lie within 0.07% of the ``model`` bench's.
       An ideal tuning source raises the cutoff by 1.1% to 2.1% against
       the 1 GΩ that the settings assume, 100 MΩ lowers it by 9.5% to 17%
   * - R37
     - ``make response CORNER=slow`` failed after ``make test`` and on a
       fresh clone, ``make layout`` without ``PDK_ROOT`` gave a bare error,
       and there was no help.
     - minor
     - Bench targets draw the macro and compile the model where they are
       missing, a check of ``PDK_ROOT`` and of every tool, ``make help``,
       a verdict line for each configuration, and the Python packages
       installed by ``make test`` and ``make signoff``.
     - reading; a fresh clone
     - met: ``.ci/run`` calls ``make test`` and ``make signoff`` as they
       stand on a fresh clone with an empty HOME
   * - R38
     - ``cutoff_hz`` returned 216.6 Hz instead of 220.8 Hz from a sweep
       cut at 500 Hz.
     - minor
     - A sweep whose gain still rises by more than 0.01 dB over its top
       fifth of a decade is refused.
     - a test
     - met: the cut sweeps fail, the whole one gives its cutoff within
       0.1%, and every bench's sweep still passes
   * - R39
     - Two table writers and two band-edge definitions in ``doc/sweeps``.
     - minor
     - ``sweeps/table.py`` writes every table and ``upper_edge_hz`` (the
       peak reference) is the one edge; the transistor sweeps moved to
       ``sweeps/``, so ``benches/`` holds the sign-off benches alone.
     - ``duplicates``; reading
     - met
   * - R40
     - The datasheet had no ratings, pin currents, polarity, power
       sequencing, power-down, shipped views, note that the model's noise
       is silent in a transient, and counted its model testbenches wrong.
     - minor
     - A section each, from runs at each corner on the extracted macro
       (``make datasheet-runs``).
     - reading
     - met: off current 0.13, 0.10 and 0.35 nA, the filter works
       again at most 11.8 ms after the reference returns, the output
       transient reaches 463 nA, the tone passes from a supply of 1.16 V,
       ``iout`` takes up to 462 µA with ``vdd`` at 0 V, and the rows of the
       ``tuning`` and ``response`` benches hold for ``iref`` from 80 to
       120 nA
   * - R41
     - The planted bias-tree slip is not a dead state on the extracted
       core, so no start-up or wake-up bench catches it.
     - minor
     - None in the circuit.
     - the fault run
     - as found: the fault stays a listed miss. Its patch now draws the
       two cascodes in the bias tree too, so that the patched macro passes
       LVS
   * - R42
     - The extended range's cutoff rows would pass whatever silicon does,
       since the sign-off's models carry no resistor coefficient.
     - serious
     - Judged on the silicon estimate in a command bench.
     - the extended configuration
     - not built yet
   * - R43
     - A second level of extraction renames the core's nets, which the
       sign-off tool rewrites in a deck's probes but not in a post
       script's column names, a command bench's decks or the noise twins.
     - serious
     - The model bench lists the macro, every probe and twin names the
       macro's flat nets, and a test checks every named node against the
       extraction. The output mirror's alike units are labelled in the top
       cell so that each twin finds its own node.
     - a test; ``dynamic``; ``model``
     - met: the test passes, and ``dynamic`` and ``model`` run on the
       extracted macro at every corner (failure record 29)
   * - R44
     - With the mirrors mid-row, S would carry 30 to 50 fF to ``vss``.
     - serious
     - The mirrors stand at the left end of the row above integrator A,
       and S runs on metal5 over a metal4 shield on ``vdd``.
     - the extracted S capacitance; ``ripple``
     - not met: S reads 35.6 fF to ``vss`` in the extracted macro, of which
       the blocks' own wiring is 20.5 fF. Ripple runs show that S to
       ``vss`` does not lower the rejection here (failure record 27)
   * - R45
     - CI time grows with the macro's extraction and a second
       configuration of kind analog.
     - minor
     - The whole sign-off is timed on the drawn macro and recorded.
     - the CI time
     - met: 965 s, 1060 s and 1171 s on 8 cores from a fresh clone with
       an empty HOME (2026-12-23, commits ff1a932, 979e772 and e91664f, with the
       model's noise testbench and rows), against the 30-minute aim; 731 s
       at commit 7002e93
   * - R46
     - Every silicon estimate used the combined library's card coefficient
       of res_xhigh_po (-2.5e-3/K), which ngspice never applies.
     - serious
     - The estimate uses the behaviour that ``sky130.lib.spice`` simulates
       (-1.47e-3/K with +2.7e-6/K² about 27 °C on the body), with the card
       value (-2.47e-3/K) as a bound.
     - the temperature sweep; the datasheet
     - met: the estimate reads -31.0% to +32.4% and the bound -32.6% to
       +39.6% at the corners' own temperatures (model with the macro's
       block-bench parameters, temperature sweep of 2026-12-23)
   * - D1
     - The datasheet claimed more than the macro: model-only ``itune`` pad
       shifts, wake times without input DC, a DC range silent on drift,
       ripple rows without their setting.
     - minor
     - Qualified in sections 2, 5, 6.1, 9, 11 and 15.
     - reading
     - stated
