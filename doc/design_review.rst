Design review
=============

The plan of the filter was reviewed before design work began. The reviewers
worked concrete failing cases through the plan by hand from the kit's model
files, and each finding was fixed in the plan or answered with a reason. The
table below keeps each finding with its severity, its fix, the bench or run
that covers it and its result in this release. Results are from the whole
``signoff run`` on the schematic that the README's results table gives,
unless the entry says otherwise.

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
     - ``tuning`` met at every corner (69.7 to 1171 Hz, ratio 9.63 to
       10.07); the model's temperature sweep is not built yet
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
     - met: the whole CI run from a fresh clone took 132 to 147 s on 8 cores,
       against the 15-minute budget
   * - R7
     - 2 pF capacitor units cannot be drawn by the generator.
     - minor
     - 44 units of 30 µm by 30 µm a capacitor.
     - LVS of the drawn core
     - units in place in the schematic; the core is not drawn yet
   * - R8
     - Body effect and slope factor treated as one factor.
     - minor
     - Two factors budgeted separately.
     - ``tuning``; block benches of the model
     - the slope factor reads about 1.59, and the settings moved to
       -46.9, +0.5 and +48.8 mV; the model's block benches are not built
       yet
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
