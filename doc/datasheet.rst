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
     - Signal current from a source of 1 GΩ with 1.5 pF. Input DC
       is stripped up to the limits of section 6.
   * - ``iout``
     - output
     - held at 0.9 V
     - A receiver that holds the pin at 0.9 V and takes the output current.
       The range over which the pin may move is given in section 6.
   * - ``iref``
     - input
     - 0.53 V to 0.61 V
     - A 100 nA reference current into the pin.
   * - ``itune``
     - input
     - 0.46 V to 0.71 V
     - The PTAT tuning current into the pin. A positive current raises the
       cutoff. It is made by a PTAT voltage across a res_xhigh_po of
       w = 0.35 µm and l = 182 µm, matched to Rf. The settings are
       -46.9 mV, +0.5 mV and +48.8 mV at 300 K for the 100 Hz, 320 Hz and
       1000 Hz settings.

3. Operating conditions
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

4. Electrical characteristics
-----------------------------

The table below is written by ``make results`` from the values that the
last whole ``make signoff`` run recorded, and its first sentence gives the
date of that run. A row is judged at every corner unless its
configuration holds it to tt, where its other cells read not held here. A
cell reads not measured where that run has no value. Mismatch rows give
the sigma or the worst of 30 fixed-seed samples at tt. The source column names the netlist
that the figure comes from. The cutoffs are untrimmed, and the settings
put the typical cutoffs at about 0.88 of their nominal values. The
combined models of the sign-off give res_xhigh_po no temperature
coefficient in ngspice, and the centring keeps room for the silicon
cutoff, which rises with temperature (section 6).

.. include:: results.rst

The mismatch rows were also run at slow and fast with 30 samples, as
``make mismatch`` runs them, on 2026-12-23 (extracted macro with the
degeneration of 1062 µm). In every sample the three cutoffs and the DC
margin met their rows, and the offset sigma read 2.12% at slow and 2.04% at
fast.

5. Typical performance curves
-----------------------------

The curves below are plotted from the tables of section 6.

.. figure:: response.png

   Gain from ``iin`` to ``iout`` at the three settings at tt, Verilog-A model, ``make sweeps`` (parameter set in the title).

.. figure:: tuning_range.png

   Cutoff against the PTAT tuning voltage at each corner, Verilog-A model, ``make sweeps`` (parameter set in the title).

.. figure:: thd_level.png

   THD of a 1 kHz tone against input level at the 320 Hz setting, Verilog-A model, ``make sweeps`` (parameter set in the title).

.. figure:: noise_spectrum.png

   Output noise density at the 320 Hz setting at each corner, Verilog-A model (solid) and transistors with the extracted core (dashed), ``make sweeps`` (parameter set in the title).

.. figure:: temperature.png

   Cutoff against temperature, silicon estimate (solid), its bound (dash-dot) and the extracted capacitors without a resistor coefficient (dashed), Verilog-A model, ``make sweeps`` (parameter set in the title).

.. figure:: ripple_sweep.png

   Supply ripple rejection from 10 Hz to 10 MHz at the 320 Hz setting, transistors (extracted core, schematic mirrors), ``make transistor-sweeps``.

6. Long sweeps
--------------

The tables below are recorded outside sign-off. Those of ``make sweeps``
come from the Verilog-A model with the parameters of each corner (section
7), and those of ``make transistor-sweeps`` from the extracted core with
the schematic bias tree and mirrors. The first lines of each table name its
generator, its run and its conditions.

The cutoff over the whole tuning range at each corner is given below. The
three settings are marked.

.. literalinclude:: sweeps/tuning.txt

The response at the three settings at tt is given below.

.. literalinclude:: sweeps/response.txt

The mirrors and the S node roll the response off above the passband. The
half-power point above the passband is given below from the model at each
setting and corner, and then from the transistors at the 320 Hz setting.

.. literalinclude:: sweeps/band_edge.txt

.. literalinclude:: sweeps/band_edge_transistors.csv

The THD of a 1 kHz tone against its level at the 320 Hz setting is given
below. Its last row is the full scale at 1% THD. The transistors' full
scale is measured by the ``dynamic`` bench (row ``dynamic_range`` of
section 4). It is set by the mirrors rather than the integrators: as the
diode current of the input node and of S falls at the trough of a large
tone, their capacitances charge more slowly, which distorts in proportion
to frequency. The model carries the input diode's law and lets a share
``hp_s_share`` of the S node's time constant grow as one over the S
diode's current.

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
and tc2 = +2.7e-6/K², about 27 °C) to the degeneration and to Rf, and to
the matched tuning resistor outside the IP, so the tuning voltage keeps
its PTAT law. The contact heads are about 0.03% of each device and are
left out. The combined library's card value of -2.47e-3/K, without a
square term, is applied in the same way as a bound. Both figures take the
MIM excess of the extraction (44 units of 79 fF, 3.48 pF) off CA and CB,
because the top plate screens metal4 from metal3 in silicon. The cutoff
against temperature is given below for both figures, and for the
extracted capacitors without a coefficient, as the transistor benches
simulate them.

.. literalinclude:: sweeps/temperature.txt

The silicon estimate and its bound at each corner's own temperature are
given below against the window of ±40% around each setting, with the
smallest margin to the window from 0 °C to 70 °C. A cutoff outside the
window is flagged. In the temperature sweep (``sweeps/temperature.py``)
run on 2026-12-23, on the model with the block-bench parameters of the
extracted macro with its degeneration of 1062 µm, every figure lies inside
it. The silicon estimate reads from -31.0% (slow at 0 °C, 1000 Hz setting)
to +32.4% (fast at 70 °C, 1000 Hz setting), so its smallest margin is 7.6%,
against 7.7% for the worst extracted corner (slow, 1000 Hz setting). The
bound reads -32.6% and +39.6% at the same points, and its smallest margin
is 0.4%.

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

.. literalinclude:: sweeps/input_dc_transistors.csv

Supply ripple of 20 mV reaches the output through junction and overlap
capacitance, more so above 1 MHz. The rejection from 10 Hz to 10 MHz at
the 320 Hz setting is given below, relative to full scale. In the
``make transistor-sweeps`` run of 2026-12-23, made on the extracted core
with the schematic periphery before the periphery was drawn, it stays above
49 dB up to 100 kHz and falls below 40 dB from about 1.2 MHz, to 15 dB to
17 dB at 10 MHz, so the supply must be filtered above 1 MHz where logic
clocks share it. The drawn periphery couples more ripple into the NMOS
bias line, and the whole extracted macro reads 46.2 dB to 46.7 dB at
100 kHz over the corners in the ``ripple`` bench (section 4). The sweep
has not been run again on the macro.

.. literalinclude:: sweeps/ripple_sweep.csv

The output need not sit at exactly 0.9 V. The range of the ``iout``
voltage over which the idle output stays within 1 nA and the gain within
0.1 dB of their values at 0.9 V is given below.

.. literalinclude:: sweeps/compliance.csv

7. Model
--------

A behavioural Verilog-A model of the whole filter, ``model/highpass.va``,
has the pins of the top-level cell. It is compiled with OpenVAF by
``make model`` into ``build/model/highpass.osdi`` and loaded in ngspice by
``pre_osdi``. Its card, ``model/highpass_model.spice``, takes every value
from ``hp_*`` parameters, which the deck defines before it includes the
card. The core of a deck at one corner reads as follows.

::

    filter model at tt
    .include build/sweeps/parameters_tt.spice
    .param hp_tc1 = 0
    .param hp_tc2 = 0
    .include model/highpass_model.spice

    nfilter  vdd  vss  iin  iout  iref  itune  highpass_model

    .control
    pre_osdi build/model/highpass.osdi
    ac dec 100 1 10meg
    .endc
    .end

The ``model`` bench of the sign-off run measures the parameters at each
corner with four testbenches in ``benches/model`` and writes them to ``model_parameters.spice``
in its run folder. ``make sweep-parameters`` copies them to
``build/sweeps/parameters_<corner>.spice``. The testbench of each parameter
is listed below.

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
   * - ``hp_idd``
     - supply current
     - ``filter``
   * - ``hp_tc1``, ``hp_tc2``
     - temperature coefficients of the degeneration and Rf, linear and
       square
     - set by the deck

The parameter file also holds ``hp_rbench``, ``hp_temp`` and ``hp_vdd``,
which the sweep fixture uses for its matched tuning resistor and its
corner. ``hp_tc1`` and ``hp_tc2`` must be 0 when the model is compared
with ngspice, which drops the coefficients on the transistor side too.
The silicon estimate of section 6 uses -1.47e-3/K and +2.7e-6/K², and its
bound -2.47e-3/K alone. The model's agreement with the transistors is the row
``model_agreement`` of section 4.

The model does not cover the following.

- Supply coupling. The supply draws a constant ``hp_idd``.
- Output compliance. ``iout`` is an ideal current whatever its voltage.
- Mismatch. The model has no offset and no spread between samples.
- The asymmetric DC limit of the transistors. Its limiter is symmetric.
- The third harmonic that the mirrors make at the trough of a large tone,
  so its full scale reads high, most at the fast corner.
- Noise correlated between the integrators through ``va`` and the
  reference level. Each integrator's noise is its own source.
- Pin voltages other than ``iin``. ``iref`` and ``va`` sit at fixed
  default levels, not at those of section 2.
- The output conductance of about 1.7 nS that the ``blocks`` testbench
  sees on CA, which the filter's stopband does not show. The model holds
  CA and CB by 1 pS leaks only.

8. Layout
---------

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

9. Limitations
--------------

The following is not covered by this release.

- There is no trimming. Cutoffs and offset are as given in section 4.
- There is no on-chip PTAT source. The tuning current must come from
  outside the IP, through a resistor of the size given in section 2.
- Temperatures outside 0 °C to 70 °C were not simulated.
- Magic counts the plate-to-plate capacitance of every MIM unit a second
  time, as metal4 over metal3. The settings are centred on the extraction,
  so silicon may sit 3.8% (slow) to 4.8% (fast) above the simulated
  cutoffs. The silicon estimate of section 6 takes the excess off.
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
  estimate in section 6.
- Supply ripple rejection falls below 40 dB above about 1.2 MHz, and no
  circuit cure has been made.
- Negative input DC beyond about -31 nA at the 100 Hz setting moves the
  response (section 6). No row holds the input DC range.
- Any cell that reads not measured in section 4 is open. A cell that
  reads not held here belongs to a row that is judged at tt only.
