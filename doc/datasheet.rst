pacific-leap tunable high-pass filter
=====================================

pacific-leap is a current-mode, second-order Butterworth high-pass filter
in SKY130 for the piezo vibration channel of a condition-monitoring chip.
It takes a signal current at ``iin``, strips drift and DC, and delivers the
result as a current into a fixed 0.9 V node at ``iout``. The cutoff tunes
exponentially from 100 Hz to 1 kHz with a PTAT control current at
``itune``. The filter runs from a 1.62 V to 1.98 V supply shared with logic
and has no logic and no clock.

1. Function
-----------

The filter is a leapfrog simulation of a singly terminated LC ladder. Two
identical integrators close the loop around the summing node S. The output
mirror copies the S current to the output and to both capacitors, and the
bias tree feeds every block from the 100 nA reference at ``iref``.

::

                         +--------------------- bias_tree <---- iref
                         |  bias lines to every block
                         v
    iin ---> input_mirror ---> S ---> output_mirror ---+--- 1   ---> iout (0.9 V)
                               ^                       +--- 1   ---> CA
                               |                       +--- 1/2 ---> CB
                               |
                      integrator A  <--- CA <--- integrator B <--- CB
                      (cap CA, out S)            (cap CB, out CA)
                               ^                       ^
                               +---- va, vb ----------+
                                         |
                                      tuning <---- itune

The transfer function from ``iin`` to ``iout`` is

.. math::

   \frac{y}{x} = \frac{s^2}{s^2 + \omega_u s + \omega_u^2 / 2},
   \qquad \omega_u = \frac{1}{n R C},
   \qquad f_c = \frac{1}{2 \pi \sqrt{2}\, n R C}

where R is one half of an integrator's degeneration, C is CA or CB, and n
is set by the difference of the steering gate lines ``va`` and ``vb``.
That difference is the tuning current across the resistor Rf, so the
cutoff is exponential in the tuning current. Because the tuning current
is a PTAT voltage over a resistor matched to Rf, the voltage across Rf
follows the thermal voltage, and to first order the cutoff does not.

2. Pins
-------

The pins of the top-level cell ``highpass`` are listed below. The pin
voltages are the operating points of the ``tuning`` bench at every corner
and setting in the whole sign-off run of CI on 2026-12-23 (extracted
macro).

.. list-table::
   :header-rows: 1
   :widths: 10 12 20 58

   * - Pin
     - Direction
     - Level
     - Expects
   * - ``vdd``
     - supply
     - 1.62 V to 1.98 V
     - The supply shared with logic.
   * - ``vss``
     - ground
     - 0 V
     - Ground and substrate. It also takes the MIM bottom plates and the
       substrate terminal of every poly resistor.
   * - ``iin``
     - input
     - 0.49 V to 0.58 V
     - Signal current from a source of 1 GΩ with 1.5 pF. A positive
       current flows into the pin. Its full scale and the input DC that
       is stripped at each setting are given in section 6.
   * - ``iout``
     - output
     - held at 0.9 V
     - A receiver that holds the pin at 0.9 V and takes the output current.
       The range over which the pin may move is given in section 11.
   * - ``iref``
     - input
     - 0.53 V to 0.61 V
     - A 100 nA reference current into the pin, within the tolerance of
       section 6. A source that stops it powers the filter down
       (section 9). The source must not drive the pin above 1.95 V
       while ``vdd`` is low (section 8).
   * - ``itune``
     - input
     - 0.46 V to 0.71 V
     - The PTAT tuning current into the pin. A positive current raises the
       cutoff. It is made by a PTAT voltage across a res_xhigh_po of
       w = 0.35 µm and l = 182 µm, matched to Rf. The settings are
       -46.9 mV, +0.5 mV and +48.8 mV at 300 K for the 100 Hz, 320 Hz and
       1000 Hz settings. They assume a source impedance of 1 GΩ in parallel
       with 1.5 pF at the pin, whose resistance takes about 0.5 nA of the
       tuning current. In the model, whose pin sits lower, the cutoff is
       1.1% to 2.1% higher with an ideal source and 9.5% to 16.9% lower
       with 100 MΩ (``make sweeps`` of 2026-12-23). On the transistors
       both shifts are larger, most at slow (section 11).

3. Absolute maximum ratings
---------------------------

The kit's device documentation (SkyWater SKY130 PDK documentation, Device
Details) gives no absolute maximum ratings. It gives the voltages over
which its device models are valid, and the ratings below are those ranges
applied to the devices that each pin reaches. Stress beyond them is not
characterised. The ratings and the documented limits that set them are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 26 50

   * - Parameter
     - Rating
     - Set by
   * - Supply ``vdd`` to ``vss``
     - 0 V to 1.95 V
     - V\ :sub:`DS` and V\ :sub:`GS` of nfet_01v8, pfet_01v8 and
       pfet_01v8_lvt, 0 V to 1.95 V (Device Details, sections 1.8V NMOS
       FET, 1.8V PMOS FET and 1.8V low-VT PMOS FET)
   * - ``iin``, ``iout`` and ``itune``
     - ``vss`` - 0.3 V to ``vdd`` + 0.1 V
     - Each pin reaches n+ diffusion in the substrate, whose V\ :sub:`BS`
       limit for nfet_01v8 is +0.3 V, and p+ diffusion in the n-well at
       ``vdd``, whose V\ :sub:`BS` limit for the PMOS devices is -0.1 V
       (the same sections)
   * - ``iref``
     - ``vss`` - 0.3 V to ``vss`` + 1.95 V
     - The pin reaches n+ drains and the gates of nfet_01v8 only
       (V\ :sub:`BS` up to +0.3 V, V\ :sub:`GS` up to 1.95 V)
   * - Voltage across a MIM capacitor, a poly resistor or a diode
     - 5 V
     - Device Details, sections MiM capacitors, P- poly precision
       resistors and Diodes. The supply rating keeps every device below it.
   * - Pin currents
     - not rated
     - The kit documents no current limit for its transistors and diodes,
       so the pin voltages above bound the pin currents. The one documented
       current limit, 500 µA per µm of width for res_xhigh_po (section P-
       poly precision resistors), allows 175 µA in Rf on ``itune``, and
       Rf's own 5 V limit holds its current below 4 µA.
   * - Die temperature
     - not rated
     - The kit's device documentation gives no temperature limit. The
       filter is characterised from 0 °C to 70 °C only.

Note that the specification's supply range reaches 1.98 V, 30 mV above
the 1.95 V over which the kit's 1.8 V devices are modelled. The fast
corner is simulated at 1.98 V, so its figures rest on models used beyond
their documented range.

4. Operating conditions
-----------------------

The filter is specified under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply ``vdd``
     - 1.62 V to 1.98 V
   * - Die temperature
     - 0 °C to 70 °C
   * - Reference current into ``iref``
     - 100 nA
   * - Output node at ``iout``
     - 0.9 V
   * - Source at ``iin``, ``iref`` and ``itune``
     - 1 GΩ in parallel with 1.5 pF
   * - Tuning voltage at 300 K, PTAT
     - -46.9 mV to +48.8 mV

The filter is judged at the three corners below, which pair the transistor
corner with the supply, the temperature and the sheet values of
res_xhigh_po and the MIM capacitor.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - res_xhigh_po and MIM
   * - tt
     - tt
     - 1.8 V
     - 27 °C
     - typical
   * - slow
     - ss
     - 1.62 V
     - 0 °C
     - high
   * - fast
     - ff
     - 1.98 V
     - 70 °C
     - low

5. Electrical characteristics
-----------------------------

The table below is written by ``make results`` from the values that the
last whole ``make signoff`` run recorded, and its first sentence gives the
date of that run. A row is judged at every corner unless its configuration
holds it to tt, where its other cells read not held here. A cell reads not
measured where that run has no value. The passband gain, stopband
attenuation, dynamic range, supply ripple, offset and drift rows are
measured at the 320 Hz setting alone, although their names give no
setting; section 11 gives the ripple at the 1000 Hz setting. Mismatch rows
give the sigma or the worst of 30 fixed-seed samples at tt. The source
column names the netlist that the figure comes from. The cutoffs are
untrimmed, and the settings put the typical cutoffs at about 0.88 of their
nominal values. The combined models of the sign-off give res_xhigh_po no
temperature coefficient in ngspice, and the centring keeps room for the
silicon cutoff, which rises with temperature (section 11).

.. include:: results.rst

The mismatch rows were also run at slow and fast with 30 samples, as
``make mismatch`` runs them, on 2026-12-23 (extracted macro with the
degeneration of 1062 µm). In every sample the three cutoffs and the DC
margin met their rows, and the offset sigma read 2.12% at slow and 2.04% at
fast.

6. Pin currents
---------------

The figures of this section come from ``make datasheet-runs`` of
2026-12-23 on the extracted macro, one run a corner without mismatch, with
the benches ``full_scale``, ``input_range``, ``tuning`` and ``response``
of ``sweeps/datasheet.toml``. The first lines of each table name its run
and its conditions.

6.1 Input full scale and DC range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The full scale is the peak of an input tone at 1% THD. The specification
defines it at the 320 Hz setting with a 1 kHz tone, and at the other
settings the tone moves with the cutoff, to 312.5 Hz and 3.125 kHz. The
full scale is largest at the 320 Hz setting, 73.8 nA to 79.7 nA over the
corners, as in the ``dynamic`` bench. At the 100 Hz setting the output
clips abruptly (at tt the THD rises from 1.0% at 50 nA to 10.9% at
75 nA), and the full scale reads 33.7 nA (fast) to 58.1 nA (slow). At the
1000 Hz setting the THD rises steadily with the level and reaches 1% at
36.4 nA (fast) to 43.4 nA (slow).

The input DC is applied as stairs of 8 nA (16 nA and 40 nA for positive
DC at the 320 Hz and 1000 Hz settings) under two 2 nA tones in the
passband, and the limit is interpolated between stairs. Positive DC is
stripped until integrator A rails, at no less than 23.7 nA, 82.0 nA and
250.9 nA at the 100 Hz, 320 Hz and 1000 Hz settings (slow). Negative DC
is stripped with both tones within 1 dB down to -30.3 nA (slow), -88.7 nA
and -83.2 nA (fast) at the same settings. Beyond that the output stays
held down to -96 nA while the tones fade, and from -104 nA the input
diode turns off and passes no signal. The input DC must therefore stay
within the ranges below.

.. list-table::
   :header-rows: 1

   * - Setting
     - Full scale, smallest over the corners
     - Input DC stripped, worst over the corners
   * - 100 Hz
     - 33.7 nA peak
     - -30.3 nA to +23.7 nA
   * - 320 Hz
     - 73.8 nA peak
     - -88.7 nA to +82.0 nA
   * - 1000 Hz
     - 36.4 nA peak
     - -83.2 nA to +250.9 nA

Integrator A absorbs a drift below the cutoff as it absorbs DC, so the
input DC plus the peak of any such drift must stay within the range given.

The figures of each corner and setting are given below, with the tuning
current of section 6.2. The stairs themselves are recorded in
``doc/sweeps/input_range.txt``.

.. literalinclude:: sweeps/pin_currents.txt

6.2 Tuning current
~~~~~~~~~~~~~~~~~~~

The tuning source's current at the three settings is the last column of
the table above. It is PTAT, so it is largest at 70 °C, where the source
must sink 47.0 nA at the 100 Hz setting and source 48.9 nA at the 1000 Hz
setting. The pin voltage at each setting is given in section 2.

6.3 Reference tolerance
~~~~~~~~~~~~~~~~~~~~~~~~

The ``tuning``, ``response`` and ``full_scale`` benches were run with 80,
90, 110 and 120 nA into ``iref`` at tt and with 80 and 120 nA at slow and
fast. Every row that the ``tuning`` and ``response`` benches carry (the
three cutoffs, the tuning ratio, the passband gain, the stopband
attenuation and the peaking) met its limit at every point, as the
sign-off tool judged them, so the reference may lie from 80 nA to 120 nA
for them. The cutoffs move by at most 1.4% (100 Hz setting, slow), and
the gain, the attenuation and the peaking by at most 0.02 dB. The full
scale follows the reference. At the 320 Hz setting it falls by 28% at
80 nA and rises by 16% (fast) to 29% (tt) at 120 nA, and at the 1000 Hz
setting it moves by -33% and +38%. At the 100 Hz setting it moves the
other way, by +5% to +9% at 80 nA and by -9% to -18% at 120 nA. The
``dynamic`` bench, and so the dynamic range row, was not run at these
points. The change of each figure from its value at 100 nA is given
below, and the values themselves in ``doc/sweeps/reference.txt``.

.. literalinclude:: sweeps/reference_moves.txt

7. Output polarity
------------------

A positive current into ``iin`` in the passband gives a positive current
out of ``iout`` into the 0.9 V node, so the filter does not invert. In the
``sequencing`` run of ``make datasheet-runs`` (2026-12-23, extracted
macro) the gain from ``iin`` to ``iout`` at 4 kHz has a positive real part
at a supply of 1.62 V at every setting and corner (last column of the
table in section 8).

8. Power sequencing
-------------------

While ``vdd`` is below the output node, the drain junctions of the output
PMOS devices are forward-biased, and ``iout`` takes current from the
0.9 V node into ``vdd``. The ``sequencing`` bench of ``make
datasheet-runs`` (2026-12-23, extracted macro) holds ``iout`` at 0.9 V,
keeps the reference and the tuning current on, and steps ``vdd`` from 0 V
to 1.62 V in 20 mV steps, with an operating point and an AC point at
4 kHz at each step. Its curves at the 320 Hz setting are shown below.

.. figure:: sequencing.png

   ``iout`` current and gain at 4 kHz against ``vdd`` with the output
   node at 0.9 V, 320 Hz setting, transistors of the extracted macro,
   ``make datasheet-runs``.

The limits that the sweep gives at each corner and setting are listed
below. The whole sweep is recorded in ``doc/sweeps/sequencing.txt``.

.. literalinclude:: sweeps/sequencing_limits.txt

At ``vdd`` = 0 V the pin takes 50.3 µA (slow) to 461.6 µA (fast) from the
0.9 V node, and the current stays below 1 µA only once ``vdd`` exceeds
0.18 V (slow) to 0.33 V (fast). Either ``vdd`` must come up before the
output node, or the receiver must hold ``iout`` no more than 0.1 V above
``vdd`` (section 3) until it does.

The filter passes a 4 kHz tone within 1 dB from a supply of 1.16 V at
every corner and setting (1.153 V at worst, slow at the 1000 Hz setting),
below the operating range of section 4.

While ``vdd`` is low the bias tree cannot take the reference current, and
the 100 nA source of the bench drives the ``iref`` pin into the reverse
breakdown of its junctions, to 9.9 V (slow) to 13.7 V (fast). The
pin returns below its 1.95 V rating once ``vdd`` reaches 0.71 V (fast) to
0.89 V (slow). The reference must therefore start only after ``vdd`` has
reached 0.9 V, or come from a source that cannot drive the pin above
1.95 V, such as a mirror on the same ``vdd``.

A tuning current that flows while ``vdd`` is low drives ``itune`` to
-0.55 V through its clamp diode at the 100 Hz setting, and at the 1000 Hz
setting up to 0.64 V above ``vdd`` (slow, ``vdd`` at 0 V), beyond the
ratings of section 3 in both directions.
The tuning source must therefore start with the reference, as it must
stop with it (section 9).

9. Power-down by the reference
------------------------------

With no current into ``iref`` the bias tree carries no current and every
block follows it, so the filter powers down without a pin of its own. The
``power_down`` bench of ``make datasheet-runs`` (2026-12-23, extracted
macro) starts from the operating point of the off state, with the supply
up and the reference and the tuning current at zero, never from every node
at zero. Both currents return through the pins' pads with 10 µs edges at
1 ms, and a 10 nA tone at 4 kHz follows 20 ms later. The filter counts as
working again once its idle output stays within 2.95 nA (4% of the
smallest full scale, as the offset row allows) and the tone passes within
1 dB.

The supply current while off is 0.10 nA (slow) to 0.35 nA (fast). After
the reference returns the filter works again within 1.4 ms to 3.0 ms at
the 1000 Hz setting, 2.7 ms to 4.2 ms at the 320 Hz setting and 7.1 ms to
11.8 ms at the 100 Hz setting, and its output settles within 1 nA at most
12.8 ms after the return (fast, 100 Hz setting).

These wake times hold with no current into ``iin``: the bench applies
none until the tone. Input DC through the off state and the wake can
lengthen the wake, and at the 100 Hz setting +20 nA, inside the DC range
of section 6.1, takes longer than the wake time above. No run of the project
gives the wake time with input DC. While the reference is off the input
mirror has no bias, so a current into ``iin`` drives the pin above ``vdd``
and a current out of it drives the pin below ``vss``, outside the ratings
of section 3, as a tuning current held on can (below).

CA and CB drift while the filter is off. When the reference returns, the
output first takes a pulse of 428 nA to 463 nA from the 0.9 V node into
``iout``, of which about 15 µs lie beyond 100 nA. At the 1000 Hz setting a
swing out of the pin follows, of up to 140 nA (slow), and at slow and fast
the output spends 479 µs and 176 µs beyond 100 nA in all. A receiver that must
not see this transient should ignore the output for the wake time above.
The transient comes from the transistors, and the Verilog-A model of
section 12 is not characterised for it. The figures of each corner and
setting are given below.

.. literalinclude:: sweeps/power_down.txt

The tuning source must stop with the reference. With the reference off
the ``va`` buffer is off, so a tuning current that keeps flowing finds its
own path. At the 100 Hz setting, where the source sinks current, ``itune``
falls to -0.39 V to -0.55 V, and the whole current, 27 nA to 47 nA, comes
from ``vss`` through the forward-biased n+ clamp diode on ``itune``, which
injects it into the substrate. At the 1000 Hz setting, where the source
sources current, ``itune`` rises to 0.12 V to 0.21 V and the current leaves
through ``vss``. Less than 0.06 nA of it reaches ``vdd`` or ``iout`` in
either case. The operating points of the bench with the tuning current
held on are given below.

.. literalinclude:: sweeps/tuning_held.txt

10. Typical performance curves
------------------------------

The curves below are plotted from the tables of section 11.

.. figure:: response.png

   Gain from ``iin`` to ``iout`` at the three settings at tt, Verilog-A model, ``make sweeps`` (parameter set in the title).

.. figure:: tuning_range.png

   Cutoff against the PTAT tuning voltage at each corner, Verilog-A model, ``make sweeps`` (parameter set in the title).

.. figure:: thd_level.png

   THD of a 1 kHz tone against input level at the 320 Hz setting, Verilog-A model, ``make sweeps`` (parameter set in the title).

.. figure:: noise_spectrum.png

   Output noise density at the 320 Hz setting at each corner, Verilog-A model (solid) and transistors with the extracted macro (dashed), ``make sweeps`` (parameter set in the title).

.. figure:: temperature.png

   Cutoff against temperature, silicon estimate (solid), its bound (dash-dot) and the extracted capacitors without a resistor coefficient (dashed), Verilog-A model, ``make sweeps`` (parameter set in the title).

.. figure:: ripple_sweep.png

   Supply ripple rejection from 10 Hz to 10 MHz at the 320 Hz setting, transistors (extracted core, schematic mirrors), ``make transistor-sweeps``, drawn by ``make plots``.

11. Long sweeps
---------------

The tables below are recorded outside sign-off. Those of ``make sweeps``
come from the Verilog-A model with the parameters of each corner (section
12). The model sits in the benches' own pins, with the pads of section 4 on
``iin``, ``iref`` and ``itune``, the same tuning source and the same
output probe, and only the resistor of the tuning source is a plain
resistor matched to Rf in place of the kit's device. Those of
``make transistor-sweeps`` come from the transistors, the band edge from
the extracted macro and the others from an earlier run on the extracted
core with the schematic bias tree and mirrors. One writer records every
table, and the first lines of each name its generator, its run and its
conditions.

In the ``make sweeps`` run of 2026-12-23 on the parameters that the
``model`` bench measured at each corner on the extracted macro that day,
the model's cutoffs at the three settings lie within 0.07% of those that
the ``model`` bench reads from the same model in its own pins.

The cutoff over the whole tuning range at each corner is given below. The
three settings are marked.

.. literalinclude:: sweeps/tuning.txt

The response at the three settings at tt is given below.

.. literalinclude:: sweeps/response.txt

The mirrors and the S node roll the response off above the passband. The
passband gain is taken as the largest gain of the sweep, and the band edge
as the first frequency above it where the gain is 3.01 dB below it. The
band edge is given below from the model at each setting and corner, and
then from the transistors of the extracted macro at the 320 Hz setting
(bench ``band_edge_transistors`` of ``make transistor-sweeps``, run alone
at the three corners on 2026-12-23).

.. literalinclude:: sweeps/band_edge.txt

.. literalinclude:: sweeps/band_edge_transistors.txt

The THD of a 1 kHz tone against its level at the 320 Hz setting is given
below. Its last row is the full scale at 1% THD. The transistors' full
scale is measured by the ``dynamic`` bench (row ``dynamic_range`` of
section 5). It is set by the mirrors rather than the integrators: as the
diode current of the input node and of S falls at the trough of a large
tone, their capacitances charge more slowly, which distorts in proportion
to frequency. The model carries the input diode's law and lets a share
``hp_s_share`` of the S node's time constant grow as one over the S
diode's current. A tone driven straight into S, past the input mirror,
reaches 1% at 94.4 nA at tt, and one with CA and CB held, so that the
integrators stand still, at 78.1 nA against 78.0 nA in the closed filter
(transient runs on the extracted macro, 2026-12-23). In the ``make sweeps``
run of 2026-12-23 the model's full scale reads 85.0, 85.5 and 85.6 nA at
tt, slow and fast, against the transistors' 78.0, 79.7 and 73.8 nA
(0.7 dB, 0.6 dB and 1.3 dB high). The rest at fast is a third harmonic of
the mirrors that the model leaves out.

.. literalinclude:: sweeps/thd.txt

The output noise density at the 320 Hz setting is given below, with the rms
from 20 Hz to 10 kHz in the last row, from the model and from the whole
filter on transistors (``make sweeps`` of 2026-12-23). The model's noise
is a prediction from block testbenches, not a fit to the filter. Each of
S, CA, CB and ``iout`` takes the noise of its own blocks, read with the
loop open, the integrators' noise is referred to their capacitors and
passes through their gain, and the nb line's noise is one source that
every node shares. Its shares at CB and at the output cancel at low
frequency, as on transistors. In the ``model`` bench of 2026-12-23
(``signoff sim signoff/highpass.toml model``, extracted macro) the
model's rms from 20 Hz to 10 kHz reads 0.06 dB, 0.03 dB and 0.09 dB below
the transistors' ``.noise`` at tt, slow and fast.

.. literalinclude:: sweeps/noise.txt

The temperature behaviour of silicon can only be estimated from the
model, because the combined models of the sign-off give res_xhigh_po no
temperature coefficient in ngspice. The silicon estimate applies the body
coefficients that the kit's ngspice library simulates (tc1 = -1.47e-3/K
and tc2 = +2.7e-6/K², about 27 °C) together with those that the combined
library gives the two contact heads of each device (-4.3e-4/K and
-1.3e-5/K², 112 Ω at each end). The model carries one pair, weighted by
the resistances of body and heads in the degeneration, which sets the
cutoff (tc1 = -1.46997e-3/K and tc2 = +2.69955e-6/K²). The pair is
applied to the degeneration, to Rf and to the matched tuning resistor
outside the IP, so the tuning voltage keeps its PTAT law, and Rf's own
pair (-1.46983e-3/K) would cancel against the equal tuning resistor. The
combined library's card value of -2.47e-3/K, without a square term and
without heads, is applied in the same way as a bound. Both figures take the
MIM excess of the extraction (44 units of 79 fF, 3.48 pF) off CA and CB,
because the top plate screens metal4 from metal3 in silicon. The cutoff
against temperature is given below for both figures, and for the
extracted capacitors without a coefficient, as the transistor benches
simulate them.

.. literalinclude:: sweeps/temperature.txt

The silicon estimate and its bound at each corner's own temperature are
given below against the window of ±40% around each setting, with the
smallest margin to the window from 0 °C to 70 °C. A cutoff outside the
window is flagged. In the temperature sweep of the ``make sweeps`` run of
2026-12-23, on the model with the parameters of the extracted macro with
its degeneration of 1062 µm and with the 1 GΩ pad on ``itune``, every
figure lies inside it. The silicon estimate reads from -32.5% (slow at
0 °C, 1000 Hz setting) to +30.8% (fast at 70 °C, 1000 Hz setting), so its
smallest margin is 7.5%, against 7.7% for the worst extracted corner
(slow, 1000 Hz setting). The bound reads -34.1% and +38.0% at the same
points, and its smallest margin is 2.0%.

.. literalinclude:: sweeps/corner_cutoff.txt

The input DC that the filter strips is set by the DC that integrator A can
absorb, which is smallest at the 100 Hz setting. The largest input DC after which the
output returns to its idle value is given below from the model at each
setting and corner. A negative DC beyond the input diode's standing
current (about 110 nA) turns the input off, so at the 1000 Hz setting the
output holds on the negative side over the whole ramp.

.. literalinclude:: sweeps/dc_strip.txt

The model's limit is symmetric, but that of the transistors is not. The
transistor run below applies DC stairs of both signs at the 100 Hz setting,
where the margin is smallest, and gives the largest DC stripped with the
signal intact in each direction. In the ``make transistor-sweeps`` run of
2026-12-23, positive DC rails integrator A at
+23.6 nA to +26.9 nA over the corners. Negative DC holds the output DC down
to -96 nA, but from about -31 nA a 1 kHz tone loses more than 1 dB. The
input DC at the 100 Hz setting must therefore stay between -31 nA and
+24 nA, and at the other settings within the model's figures.

.. literalinclude:: sweeps/input_dc_transistors.txt

Supply ripple of 20 mV reaches the output through junction and overlap
capacitance, more so above 1 MHz. The rejection from 10 Hz to 10 MHz at
the 320 Hz setting is given below, relative to full scale. In the
``make transistor-sweeps`` run of 2026-12-23, made on the extracted core
with the schematic periphery before the periphery was drawn, it stays above
49 dB up to 100 kHz and falls below 40 dB from about 1.2 MHz, to 15 dB to
17 dB at 10 MHz, so the supply must be filtered above 1 MHz where logic
clocks share it. The drawn periphery couples more ripple into the NMOS
bias line, and the whole extracted macro reads 46.2 dB to 46.7 dB at
100 kHz over the corners in the ``ripple`` bench (section 5). The sweep
has not been run again on the macro.

The ``ripple`` bench, like the sweep, runs at the 320 Hz setting. At the
1000 Hz setting the rejection dips below 40 dB between about 40 kHz and
50 kHz, to 35.8 dB to 38.3 dB at every corner, on the extracted macro in
the runs of the Design review of the architecture (section 5, finding
R47), as the sign-off's pending list records. No run of the project has
measured the rejection at the 100 Hz or 1000 Hz setting. Where logic puts
ripple near 40 kHz on the supply, it must be filtered for the 1000 Hz
setting.

.. literalinclude:: sweeps/ripple_sweep.txt

The output need not sit at exactly 0.9 V. The range of the ``iout``
voltage over which the idle output stays within 1 nA and the gain within
0.1 dB of their values at 0.9 V is given below.

.. literalinclude:: sweeps/compliance.txt

The settings are centred with a tuning source of 1 GΩ in parallel with
1.5 pF at ``itune``, as at the other pins. In the model the pin sits at
0.45 V to 0.56 V, so that resistance takes about 0.5 nA of a tuning
current that is itself near zero at the 320 Hz setting, and the cutoff
depends on the source's resistance. The cutoff with the pin's resistance to ground at 100 MΩ,
1 GΩ and open is given below from the model at each setting and corner.
In the ``make sweeps`` run of 2026-12-23 an ideal source (open) raises the
cutoff by 1.1% (fast, 100 Hz setting) to 2.1% (slow, 1000 Hz setting), and
100 MΩ lowers it by 9.5% to 16.9%, so each nanoampere that the source
loses to ground lowers the cutoff by about 2.4% to 4.1%. These are the
model's figures. On the transistors the pin sits higher, at 0.46 V to
0.71 V (section 2), so a resistance to ground takes more of the tuning
current and both shifts are larger, most at slow, where the tuning
current is smallest (section 6.2). No run of the project gives the
transistors' shifts.

.. literalinclude:: sweeps/itune_pad.txt

12. Model
---------

A behavioural Verilog-A model of the whole filter, ``model/highpass.va``,
has the pins of the top-level cell and is meant for a system designer who
simulates the chip around the IP. It is compiled with OpenVAF by
``make model`` into ``build/model/highpass.osdi`` and loaded in ngspice by
``pre_osdi``. Its output current has the sign of the transistors': a
positive current into ``iin`` in the passband leaves ``iout`` into the
0.9 V node. It draws its supply current from ``vdd`` and scales every
standing current with the current that its ``iref`` diode takes, so with
the supply low or the reference off it passes no signal and draws the off
current of section 9. With ``vdd`` below the output node, its output
junction conducts into ``vdd`` as section 8 describes.

Three parameter cards ship beside the model, ``model/cards/highpass_tt.spice``,
``highpass_slow.spice`` and ``highpass_fast.spice``, one a corner of
section 4. Each is written by the ``model`` bench of the sign-off from its
testbenches on the extracted macro (``make model-cards`` runs it at the
three corners and copies the cards), and its first line names that
generator. The defaults in ``model/highpass.va`` are the tt card. The
``.model`` statement ``model/highpass_model.spice`` takes every value from
the card's ``hp_*`` parameters, and the deck sets ``hp_tc1`` and
``hp_tc2``. The complete deck below, ``model/highpass_tb.sp``, places the
model in the pins, sources and load of section 4 and prints its cutoffs
at the three settings. It runs from a clone with no PDK and no sign-off
tool after ``make model`` (``ngspice -b model/highpass_tb.sp``), and a
test checks that it gives the cutoffs that the tt card records
(``hp_fc_100``, ``hp_fc_320``, ``hp_fc_1000``) within 0.5%.

.. literalinclude:: ../model/highpass_tb.sp

The ``model`` bench measures the parameters at each corner with four
testbenches on the extracted macro in ``benches/model`` (``filter``, the
whole filter, and ``blocks``, ``mirrors`` and ``noise``, each with the loop
held open), then runs the model itself in the same pins (``check``). The
testbench of each parameter is listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Parameter
     - Meaning
     - Testbench
   * - ``hp_cap_a``, ``hp_cap_b``
     - CA and CB with their extracted wiring
     - ``blocks``, each integrator with its nodes held at the filter's
       levels, admittance at 1 kHz
   * - ``hp_rhalf``
     - one half of the degeneration
     - ``blocks``, the resistor alone
   * - ``hp_kf_a``, ``hp_kf_b``
     - gain of each integrator times ``hp_rhalf`` at n = 1
     - ``blocks``, gain at 20 Hz scaled to n = 1 by the tuning fit
   * - ``hp_ns``, ``hp_tune_quad``, ``hp_rf``
     - slope factor of the steering pairs, square term of ln n, and Rf
     - ``blocks``, gain at six tuning currents
   * - ``hp_i_sat``, ``hp_clip_order``
     - integrator output limit at n = 1, and the order of the limit that
       puts 1% THD at the capacitor swing where integrator A's own static
       transfer reaches it
     - ``blocks``, DC transfer of integrator A over ±0.55 V
   * - ``hp_gain_in``, ``hp_mirror_out``, ``hp_mirror_ca``,
       ``hp_mirror_cb``
     - input mirror gain and the three copies of the S current
     - ``mirrors``, the whole filter with CA and CB held
   * - ``hp_f_upper``
     - pole of the S node and the output mirror
     - ``mirrors``, band edge from a current into S
   * - ``hp_s_bias``, ``hp_s_share``
     - standing current of the S diode, and the share of the S node's time
       constant that grows as one over its current
     - CB's sink (the nb line's share at CB times ``iref``) over the CB
       copy, and ``mirrors``, band edge with the S current lowered by 30 nA
   * - ``hp_v_in``, ``hp_in_bias``, ``hp_in_slope``, ``hp_c_in``
     - input pin voltage at rest, the input diode's standing current and
       slope, and the pin capacitance without the source's 1.5 pF
     - ``mirrors``, pin admittance at rest and with the input current
       moved by ±30 nA
   * - ``hp_noise_s_*``, ``hp_noise_ca_*``, ``hp_noise_cb_*``,
       ``hp_noise_out_*``
     - noise current that the blocks of each node inject there, white,
       flicker at 1 Hz and flicker slope
     - ``noise``, the whole filter with S, CA, CB and the nb line held and
       both integrators off
   * - ``hp_noise_a_*``, ``hp_noise_b_*``
     - noise of each integrator referred to its capacitor
     - ``noise``, what each integrator adds when it works, over its gain
   * - ``hp_noise_line_*``, ``hp_line_s``, ``hp_line_ca``, ``hp_line_cb``,
       ``hp_line_out``
     - noise of the nb line as a current at ``iref``, and its share at S,
       CA, CB and ``iout``
     - ``noise``, current in the source that holds the line, and the
       transfer from ``iref`` to each held node
   * - ``hp_idd``, ``hp_idd_off``
     - supply current at the 1000 Hz setting, and with no reference
     - ``filter``, an idle transient, and the operating point with the
       supply up, no reference and no tuning current
   * - ``hp_v_half``, ``hp_v_knee``
     - supply at which the passband gain halves, and the width of the
       supply gate
     - ``filter``, gain at 4 kHz with the supply stepped down from 1.6 V,
       the first crossings of 90% and 50%
   * - ``hp_i_junction``, ``hp_v_junction``
     - output PMOS drain junctions into ``vdd``
     - ``filter``, ``iout`` current with ``vdd`` at 0.3 V and 0 V
   * - ``hp_i_ref``, ``hp_v_ref``, ``hp_ref_slope``
     - reference diode: its current at rest less the pad's share, its
       pin voltage and its slope
     - ``filter``, operating points at 100% and 80% of the reference
   * - ``hp_tc1``, ``hp_tc2``
     - temperature coefficients of the degeneration and Rf, linear and
       square
     - set by the deck

Each card also holds ``hp_rbench``, ``hp_temp`` and ``hp_vdd``, the
matched tuning resistor and the corner that the model sweeps use, and the
model's own cutoffs in the bench's pins. ``hp_tc1`` and ``hp_tc2`` must be
0 when the model is compared with ngspice, which drops the coefficients on
the transistor side too. The silicon estimate of section 11 uses the
coefficients that the kit's ``sky130.lib.spice`` simulates, and its bound
-2.47e-3/K alone.

The model is held to the transistors by four rows of section 5, each at
every corner, from the ``model`` bench of the whole sign-off.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Row
     - Figure
     - Limit
   * - ``model_agreement``
     - worst cutoff error of the three settings, model against transistors
     - at most 5%
   * - ``model_gain_error``
     - worst error of the complex gain at ten times the transistors'
       cutoff, read from both sweeps as they are, so that a flipped sign
       reads 200%
     - at most 5%
   * - ``model_noise_error``
     - output noise from 20 Hz to 10 kHz at the 320 Hz setting, the
       model's own ``.noise`` of its summed block densities against the
       transistors' ``.noise``
     - within ±1 dB
   * - ``model_card_drift``
     - largest difference between the card just measured and the
       committed card of the corner, so that a design change without new
       cards fails
     - at most 1%

The model's noise sources are silent in a transient, as every noise source
in ngspice is. A transient of the model shows no noise, and the noise
figures come from ``.noise`` only.

The model does not cover the following.

- Supply coupling. Ripple on ``vdd`` does not reach the output, and the
  supply current does not move with the setting (it is the 1000 Hz
  setting's).
- The wake transient of section 9. The model's capacitors hold no charge
  history of the off state, and its gate opens with the reference at
  once.
- The transistors' behaviour below the supply gate. Below about 0.9 V the
  transistors are powered backwards from the output node (section 8),
  which the model does not follow beyond its output junction.
- Output compliance. ``iout`` is an ideal current whatever its voltage.
- Mismatch. The model has no offset and no spread between samples.
- The transistors' bump of up to 0.4 dB near 3 to 4 kHz at the 1000 Hz
  setting and the extra phase of their mirrors above about 10 kHz. The
  model has one pole at S, so its complex gain at ten times the cutoff of
  the 1000 Hz setting differs from the transistors' by 2.3% at tt, 1.5% at
  slow and 3.7% at fast (``model`` bench of 2026-12-23, extracted macro).
- The asymmetric DC limit of the transistors. Its limiter is symmetric.
- The third harmonic that the mirrors make at the trough of a large tone,
  so its full scale reads high, most at the fast corner.
- Noise correlated between the integrators through ``va`` and the
  reference level. Each integrator's noise is its own source.
- The ``itune`` pin's own level. ``va`` sits at a fixed default level,
  not at that of section 2.
- The output conductance of about 1.7 nS that the ``blocks`` testbench
  sees on CA, which the filter's stopband does not show. The model holds
  CA and CB by 1 pS leaks only.

13. Layout
----------

The whole filter is drawn in Magic from the kit's device generators by
``make layout`` as the macro ``highpass``, 618.00 µm by 522.82 µm
(0.323 mm²). The core (both integrators, the capacitor arrays and the
tuning block) fills the lower part, with the capacitor array in the middle,
the integrators mirrored on its left and right edges and the tuning block
above its routing channel. The periphery stands in a row above a second
channel: the input and output mirrors at its left end, above integrator A,
and the bias tree beside them. S runs from the mirrors to integrator A on
metal5 over a metal4 shield tied to ``vdd``. Every block sits in its own
p tap ring, and every poly resistor has taps on both long sides.

.. figure:: highpass_layout.png

   The drawn macro, from the GDS of ``make layout`` (``make layout-png``).

A 5 µm ``vss`` ring on metal4 over a substrate tap runs round the edge, with
a 5 µm ``vdd`` ring on metal4 inside it. The six pins sit on the top edge,
as the LEF gives them below. Magic writes the abstract (``build/layout/highpass.lef``),
which names the pins and obstructs every metal layer over the rest of the
macro, so that no chip wiring crosses CA and CB.

.. list-table::
   :header-rows: 1
   :widths: 15 20 35 30

   * - Pin
     - Layer
     - x from the left edge (µm)
     - Depth from the top edge (µm)
   * - ``iin``
     - metal2
     - 16.50 to 17.50
     - 2.0
   * - ``iout``
     - metal2
     - 19.50 to 20.50
     - 2.0
   * - ``vdd``
     - metal3
     - 304.00 to 306.00
     - 9.34
   * - ``vss``
     - metal4
     - 310.16 to 319.84
     - 5.0
   * - ``itune``
     - metal2
     - 593.44 to 594.44
     - 2.0
   * - ``iref``
     - metal2
     - 596.44 to 597.44
     - 2.0

The extracted macro carries 35.6 fF from S to ``vss``, above the 20 fF that
the plan budgets, of which the blocks' own wiring is 20.5 fF. The ripple
runs of the design failure record show that this capacitance does not
lower the supply rejection.

Matching is by placement, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Group
     - Pattern
     - Sets
   * - CA and CB, 44 units of 30 µm by 30 µm each
     - checkerboard of 8 by 11 units in a ring of dummies, with a common
       centroid and 17 edge units each
     - Q, since CA over CB sets it
   * - M1 of the signal and reference halves
     - two fingers each, ABBA, dummies at the row ends
     - output offset
   * - M4 and M5 of both halves
     - common-centroid quad over two rows, dummies at the row ends
     - n, and so the cutoff and the tuning ratio
   * - PMOS output mirror of each integrator
     - ABBA with dummies
     - output offset
   * - degeneration of A and of B
     - one snake device each
     - the cutoff, without a series chain that would reopen the resistor
       model's false operating point
   * - Rf and the T-level resistor
     - one snake device each, in the tuning block
     - the tuning law, with Rf matched to the resistor outside the IP
       through the kit's sheet value only

14. Views of the macro
----------------------

The views that ship with the macro are listed below. The GDS, the LEF and
the extracted netlist are built from the committed scripts by the make
targets given, and are not committed themselves.

.. list-table::
   :header-rows: 1
   :widths: 28 42 30

   * - View
     - File
     - Made by
   * - Layout (GDS)
     - ``build/layout/highpass.gds``
     - ``make layout``
   * - Abstract (LEF)
     - ``build/layout/highpass.lef``
     - ``make layout``
   * - Schematic netlists on the kit's devices
     - ``cells/highpass.spice`` (top level) and the block files of
       ``cells/``
     - committed
   * - Extracted netlist of the macro
     - ``build/extracted/highpass.spice``
     - ``make extract``
   * - Verilog-A model
     - ``model/highpass.va``, compiled to ``build/model/highpass.osdi``
     - committed, compiled by ``make model``
   * - Parameter cards of the model
     - ``model/cards/highpass_<corner>.spice`` for tt, slow and fast
     - committed with their generator

15. Limitations
---------------

The following is not covered by this release.

- There is no trimming. Cutoffs and offset are as given in section 5.
- There is no on-chip PTAT source. The tuning current must come from
  outside the IP, through a resistor of the size given in section 2.
- Temperatures outside 0 °C to 70 °C were not simulated.
- Magic counts the plate-to-plate capacitance of every MIM unit a second
  time, as metal4 over metal3. The settings are centred on the extraction,
  so silicon may sit 3.8% (slow) to 4.8% (fast) above the simulated
  cutoffs. The silicon estimate of section 11 takes the excess off.
- The planted bias-tree fault (the pb diode cascoded by nc) fails the
  start-up row on the schematic, but drawn it starts at every corner,
  because the wiring capacitance drags the bias lines up with the supply.
  It stands as a listed miss of the sign-off.
- Magic's antenna check shows that a tie-down diode sits on every net
  that reaches only gates, not that it is large enough. The diodes follow
  the kit's rule by hand.
- The phase margin comes from schematic copies of the follower and ``va``
  buffer loops with the extracted wiring added, since the loops cannot be
  opened in the extracted core.
- The temperature behaviour of silicon is known only from the model's
  estimate in section 11.
- Supply ripple rejection falls below 40 dB above about 1.2 MHz at the
  320 Hz setting, and at the 1000 Hz setting also between about 40 kHz
  and 50 kHz, to 35.8 dB to 38.3 dB (section 11). No circuit cure has
  been made for either.
- Negative input DC beyond about -31 nA at the 100 Hz setting moves the
  response (section 11). No row holds the input DC range.
- Any cell that reads not measured in section 5 is open. A cell that
  reads not held here belongs to a row that is judged at tt only.
