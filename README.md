# pacific-leap: tunable leapfrog high-pass filter

pacific-leap is a current-mode, second-order Butterworth high-pass filter in
SKY130, delivered as hard IP for the piezo vibration channel of a
condition-monitoring chip. It takes a signal current at `iin`, strips drift
and DC, and delivers the result as a current into a fixed 0.9 V node at
`iout`. The cutoff tunes exponentially from 100 Hz to 1 kHz with a control
current at `itune`, and the bias comes from a 100 nA reference at `iref`. It
runs from a 1.62 V to 1.98 V supply shared with logic, from 0 °C to 70 °C,
and has no logic and no clock.

Every block is a hand-written SPICE subcircuit on the kit's devices, and
the whole IP is drawn in Magic from the kit's device generators as one
macro, `highpass`, of 618.00 µm by 522.82 µm (0.323 mm²), with a `vdd` and
`vss` ring, its six pins on the top edge and a LEF abstract. Every bench
simulates the extracted macro.

## 1. Block diagram

The filter is a leapfrog simulation of a singly terminated LC ladder. Two
identical integrators close the loop around the summing node S, whose
current is copied by the output mirror to the output and to both
capacitors.

```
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
```

The transfer function is `y/x = s^2 / (s^2 + wu s + wu^2/2)` with
`wu = 1/(n R C)`, so `fc = 1/(2 pi sqrt(2) n R C)`. The ratio n is set by
the difference of the steering gate lines `va` and `vb`, which is the
tuning current across the resistor Rf.

The blocks and their files are listed below.

| Block | File | Contents |
|---|---|---|
| `highpass` | `cells/highpass.spice` | top level, ports `vdd vss iin iout iref itune` |
| `bias_tree` | `cells/bias_tree.spice` | cascode mirror tree from `iref`, gate lines bypassed to their rail |
| `input_mirror` | `cells/input_mirror.spice` | cascoded NMOS mirror on `iin` with a 100 nA degenerated PMOS bias |
| `output_mirror` | `cells/output_mirror.spice` | degenerated, cascoded pfet_01v8_lvt mirror on S, copies 1, 1 and 1/2, NMOS sinks |
| `integrator` | `cells/integrator.spice` | two flipped-voltage followers, degeneration, steering pairs, output mirror |
| `capacitors` | `cells/capacitors.spice` | CA and CB, 44 cap_mim_m3_1 units of 30 µm by 30 µm each |
| `tuning` | `cells/tuning.spice` | reference level, `va` buffer and Rf from `va` to `itune` (the `vb` line) |
| `core` | `cells/core.spice` | integrators A and B, capacitors, tuning |

The macro is made by `layout/highpass.tcl`, which places and wires the
core (`layout/core.tcl`, from the cells of `layout/integrator.tcl`,
`layout/capacitors.tcl` and `layout/tuning.tcl`) and the periphery
(`layout/input_mirror.tcl`, `layout/output_mirror.tcl` and
`layout/bias_tree.tcl`). Every script draws with the procedures of
`layout/draw.tcl`. The core, 586 µm by 406 µm, holds a checkerboard of
8 by 11 capacitor units with a common centroid and a ring of dummies, the
integrators mirrored on its left and right edges and the tuning block above
its routing channel. The periphery stands in a row above it, with the
input and output mirrors at the left end above integrator A. Every block
sits in its own substrate tap ring, and the LEF obstructs every metal
layer over the macro except its pins.

![drawn macro](doc/highpass_layout.png)

The picture is made by `make layout-png` (`layout/png.py`) from the GDS
that `make layout` writes.

## 2. Results

The figures below come from the whole `signoff run` of each configuration
in the CI runs of 2026-12-23 from a fresh clone (`.ci/run`, commits c08f29b
and 7002e93, which gave the same values, and commit e91664f for the model
rows, where every other figure came out the same).
Every figure of the filter is from the extracted macro, except the phase
margin, which comes from schematic copies of the integrator halves and the
`va` buffer with the core's extracted wiring capacitance added, and the
model rows, whose block testbenches run the drawn core and the mirrors
inside the extracted macro with the schematic bias tree. Offset, DC margin
and the cutoffs over mismatch come from 30 fixed-seed samples at tt; every
other figure is one run without mismatch at each corner. The gain at
10 fc, the attenuation, the peaking, full scale, noise, dynamic range,
ripple, offset and drift rows are measured at the 320 Hz setting alone
(datasheet, sections 5 and 11). The project's own rows are marked.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| fc at the 100 Hz setting | 60 to 140 Hz | 89.4 | 70.8 | 116.4 |
| fc at the 320 Hz setting | 192 to 448 Hz | 283.2 | 222.0 | 371.3 |
| fc at the 1000 Hz setting | 600 to 1400 Hz | 878.1 | 676.6 | 1167.6 |
| tuning ratio | 7.5 to 12.5 | 9.82 | 9.56 | 10.03 |
| fc in each of 30 samples (project rows) | as above | 86.6 to 94.2, 274.6 to 294.1, 846.4 to 910.9 | | |
| gain at 10 fc | -1 to +0.5 dB | +0.07 | +0.04 | +0.11 |
| gain at 10 fc, macro alone (project row of the macro's configuration) | -1 to +0.5 dB | +0.07 | +0.04 | +0.11 |
| attenuation at fc/4 | at least 22 dB | 24.1 | 24.0 | 24.1 |
| peaking (project row) | at most 0.5 dB | 0.009 | 0.003 | 0.021 |
| full scale, 1 kHz at 1% THD | | 78.0 nA | 79.7 nA | 73.8 nA |
| output noise, 20 Hz to 10 kHz | | 74.4 pA | 72.7 pA | 76.8 pA |
| dynamic range | at least 50 dB (53 stretch) | 57.5 | 57.8 | 56.7 |
| ripple at 1 kHz | at least 40 dB | 66.6 | 66.9 | 65.4 |
| ripple at 100 kHz | at least 40 dB | 46.7 | 46.2 | 46.6 |
| offset, sigma of 30 samples | at most 4% | 2.07% | | |
| DC margin of integrator A, 100 Hz setting (project row) | above 0 nA in every sample | 14.3 to 23.7 nA | | |
| supply current, 1000 Hz setting | at most 8 µA (tt) | 1.83 µA | | |
| drift and step rejection | at least 30 dB | 42.2 | 37.8 | 46.9 |
| phase margin, worst follower or `va` buffer loop (schematic copies) | at least 45° | 67.0 | 70.0 | 63.0 |
| start-up to a settled output that passes a tone | at most 20 ms | 8.8 | 11.4 | 6.5 |
| unity-gain frequency of integrator A, core alone (project row) | 272 to 633 Hz | 399.3 | 312.5 | 523.9 |
| model cutoff against the transistors, worst of the three settings | at most 5% | 0.52% | 0.41% | 0.55% |
| model cutoff at the 100 Hz setting (project row) | 60 to 140 Hz | 88.9 | 70.5 | 115.9 |
| model's signed gain at ten times the cutoff against the transistors, worst setting (project row) | at most 5% | 2.30% | 1.45% | 3.69% |
| model's output noise against the transistors' .noise (project row) | within ±1 dB | -0.06 | -0.03 | -0.09 |
| model card against the committed card (project row) | at most 1% | 0.00003% | 0.00003% | 0.00004% |

Against the extracted core with the schematic periphery of the previous
release, three figures moved. The cutoffs rose by about 0.6%, because the
degeneration was shortened from 1068 µm to 1062 µm so that the worst
extracted corner and the worst silicon estimate keep equal margin. The
ripple rejection at 100 kHz fell from 60.6 to 65.3 dB to 46.2 to 46.7 dB,
because the drawn periphery couples supply ripple into the nb line that
biases every NMOS sink (design failure record 28). The offset sigma reads
2.07% against 2.38%, because the 30 samples now draw on the extracted
macro's devices. The other figures moved by less than 2%.

The macro's own configuration passes DRC (the kit's KLayout deck and
Magic's full rules), LVS, the LEF check and its row, and ends in SIGNOFF
PASS, and so does the core's. Magic's antenna check (`make antenna`) finds
no violation on the macro or the core. `signoff/pending`, which every CI
run prints, lists the parts not built yet (the extended temperature range,
the power-down bench, the ripple rows at every setting, the macro at chip
level, the on-chip tuning source and the fourth-order section) and one open
item of the filter's configuration. That item is a listed
miss: the planted bias-tree slip of the design failure record (the pb diode
cascoded by nc) fails the start-up row on the schematic, but drawn it
starts at every corner, because the wiring capacitance drags the bias lines
up with the supply. The other planted faults are caught: the 1/2 copy of
the output mirror drawn as a full copy fails the peaking row, Rf drawn at
twice its length (364 µm, in the schematic and the layout script) fails
`fc_100` and moves the model's own cutoff out of the project row
`model_fc_100`, one unit of CA wired to CB fails LVS of the core, and the
output mirror's CB copy wired with two units fails LVS of the macro.

The summing node S carries 35.6 fF to `vss` in the extracted macro, above
the plan's 20 fF budget. The ripple runs of the design failure record show
that S to `vss` does not lower the rejection here.

The datasheet, `doc/datasheet.rst`, states the IP for its users: pins,
operating conditions, every row at every corner (`make results` writes
that table from the last whole sign-off run), the curves and long sweeps,
the model and how to use it, and what is not covered.

The mismatch runs at slow and fast (`signoff sim` of the offset and tuning
benches with 30 samples, as `make mismatch` runs them, on the re-centred
macro) gave an offset sigma of 2.12% and 2.04%, a DC margin of at least
14.6 nA and 11.6 nA, and cutoffs inside their limits in every sample. The
crossings of the ranges are recorded in `doc/corners.rst` and were not run
again on the macro.

## 3. Design values that moved

The design values of the plan stand except for those below, and the budget
reasoning is restated for each.

- The tuning settings are PTAT voltages of -46.9, +0.5 and +48.8 mV at
  300 K, not -42, 0 and +42 mV. The slope factor of M4 and M5 reads about
  1.59 at their current, so `ln 3.16` needs 47 mV, and the 0.5 mV offset
  makes up for the 1 GΩ load of the itune pin in the bench. Rf is 0.35 µm
  by 182 µm, and the tuning current stays within about ±40 nA at 300 K.
- Each drawn half of the degeneration is 3.9 MΩ (one snake device of 1062 µm
  for both halves). It was 1142 µm on the schematic and 1068 µm on the
  first drawn core. The extraction adds about 5 pF to each of CA and CB, of
  which about 3.5 pF is the plate-to-plate capacitance of every MIM unit
  counted a second time as metal4 over metal3 (79 fF a unit), which the
  plate screens in silicon. The centring keeps equal margin inside ±40% for
  the worst extracted corner (slow, 1000 Hz setting) and the worst silicon
  estimate (fast at 70 °C, 1000 Hz setting), which removes that excess and
  applies the resistor coefficients that the kit's `sky130.lib.spice`
  simulates. The datasheet gives both figures and the bound from the
  combined library's card coefficient.
- Full scale reads 76 to 81 nA peak across the corners, above the plan's
  60 nA, so the signal share of integrator A at the 100 Hz setting grows
  to 7 to 8.4 nA at tt. A still keeps 13.8 nA or more of DC margin in every
  sample.
- Every node between a poly resistor and a PMOS source has a 1 µm² n+
  diode to `vss`. It is reverse-biased in operation and keeps the node out
  of a false solution of the kit's resistor model (see the design failure
  record).
- Every node that a long poly resistor could carry to a false solution of
  the kit's model is bounded by a junction: each integrator E node, the T
  level and `itune` by the drain junction of an off pfet_01v8 (0.42/1) to
  `vdd`, and `itune` also by a 1 µm² n+ diode to `vss`. Every bench that
  starts from an operating point writes it, and its post refuses the run
  when a node lies more than 0.1 V outside the rails.
- M1, M4, M5 and the integrator's output mirror are split into two fingers
  each for their matching patterns, and the schematic holds the same
  parallel devices.
- The nb bias line is the iref pin itself, and the reference diode has no
  gate resistor.
- The supply current at the 1000 Hz setting is 1.83 µA at tt against the
  plan's 1.46 µA. Each follower half has a level shifter of 50 nA (0.2 µA
  over four halves), and the tuning block needs replica branches for the
  reference level and the `va` buffer (0.16 µA against 0.05 µA). The limit
  is 8 µA.

## 4. Tools and set-up

The project needs ngspice, OpenVAF, Magic, KLayout, Python 3 with the
packages in `requirements.txt`, and `signoff`, the sign-off tool that judges every row
of the specification. The last line of `signoff run` is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`.

Two commands cover the set-up.

    make signoff    # signoff run, whole, on every configuration in signoff/
    make test       # the Python tests, after the macro is drawn and extracted

Both install the Python packages of `requirements.txt` first (once, as
`build/requirements.stamp` records), and every target stops with a plain message when `PDK_ROOT` or a
tool that it runs is missing. `make signoff` prints each configuration's
verdict line and the log that holds the whole run. `make help` lists every
target.

`make layout` draws the macro into `build/layout` (every cell as a .mag
file, `highpass.gds` and `highpass.lef`, and `core.gds` cut out of the
macro's GDS), and `make extract` writes the flat extracted netlists of the
macro and of the core, which the tests of the noise twins, of the probed
nodes and of the loop bench's wiring read. `make antenna` runs Magic's
antenna check on the macro and on the core and fails on any violation or on
a check that did not run to its end. `make BENCH CORNER=slow` runs one
bench at one corner through `signoff sim` (benches: tuning, response,
dynamic, ripple, offset, supply, highpass, loop, startup), after drawing
the macro and compiling the model where they are missing, and `make model`
compiles the Verilog-A model. The model ships with a parameter card for
each corner in `model/cards`, written by the `model` bench of the
sign-off; `make model-cards` runs that bench at the three corners, copies
the cards and sets the model's defaults to the tt card, and it must be run
and its cards committed after any change that moves them, since the bench
fails on a card that drifts from the committed one by more than 1%.
`model/highpass_tb.sp` is a complete deck of the model in its pins, which
runs with no PDK and no sign-off tool (datasheet, section 12). `make help`
lists every target. Two runs outside CI are recorded in the
documents: `make crossings` runs the shortest bench of each block at the
crossings of the ranges, and `make mismatch` runs the offset and tuning
benches with 30 samples at slow and fast. The long sweeps are outside CI
too. `make sweeps` runs the model's sweeps on the committed parameter cards
in `model/cards` (THD against level, the tuning range, the cutoff over
temperature with the resistor coefficients, the input DC stripped, noise,
band edge, response, and the cutoff against the source resistance at
`itune`), then draws the datasheet's curves. The model sits in the benches'
own pins (`benches/pins.spice`). The noise table sets the whole filter's
spectrum on transistors beside the model's, from the `model` bench's own
`.noise`. `make sweep-parameters` runs that bench at the three corners and
copies each corner's parameters and noise spectrum to `build/sweeps`, and
`make sweeps` runs it once when the spectra are missing.
`make transistor-sweeps` runs the ripple rejection to 10 MHz, the output
compliance, the input DC check and the band edge on transistors
(`sweeps/transistors.toml`), and `make datasheet-runs` the power-down,
power sequencing, full scale and input range at each setting and the
reference tolerance (`sweeps/datasheet.toml`). Both write their tables to `doc/sweeps`
through one writer, with the generator and the run in their first lines,
and `make plots` draws the datasheet's curves from those tables. `.ci/run`
runs `make test`, compiles the model, runs `make antenna` and
runs `make signoff`. On 2026-12-23 it took 965 s, 1060 s and 1171 s on 8
cores from a fresh clone with an empty HOME (commits ff1a932, 979e772 and
e91664f), inside the 30 minutes that CI aims at. The model bench, with its noise testbench, its pin laws and the
model's own `.noise`, takes about 3.5 minutes a corner, and the three
faults that redraw the layout rerun their rows (731 s at commit 7002e93,
before the model's rows were added).

The configurations are `signoff/highpass.toml` (kind models, every row of
the specification on the whole extracted macro), `signoff/highpass_ip.toml`
(kind analog, the macro alone with its DRC, LVS, LEF and one row) and
`signoff/core.toml` (kind analog, the drawn core alone with its DRC, LVS and
unity-gain row).

## 5. Documents

- `doc/design_review.rst` holds the findings of the plan's review with their
  fixes and the runs that cover them.
- `doc/failures.rst` keeps each design failure with its cause and fix.
- `doc/corners.rst` records the runs at the crossings of the ranges.
- `doc/datasheet.rst` is the datasheet, with `doc/results.rst` written by
  `make results` and the long-sweep tables in `doc/sweeps`.
