# pacific-leap: tunable leapfrog high-pass filter

pacific-leap is a current-mode, second-order Butterworth high-pass filter in
SKY130, delivered as hard IP for the piezo vibration channel of a
condition-monitoring chip. It takes a signal current at `iin`, strips drift
and DC, and delivers the result as a current into a fixed 0.9 V node at
`iout`. The cutoff tunes exponentially from 100 Hz to 1 kHz with a control
current at `itune`, and the bias comes from a 100 nA reference at `iref`. It
runs from a 1.62 V to 1.98 V supply shared with logic, from 0 °C to 70 °C,
and has no logic and no clock.

This release is the first cut at transistor level. Every block is a
hand-written SPICE subcircuit on the kit's devices, and no block is drawn
yet.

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
| wire loads | `cells/wire_loads.spice` | estimated wire capacitance, dropped once a block is drawn |

## 2. Results

The figures below come from `signoff sim` runs of each bench on the
schematic (no block is drawn, so none is extracted), on 2026-12-22, with
the sign-off configuration of this release. Offset and DC margin are
30-sample fixed-seed mismatch runs; every other figure is a single run
without mismatch.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| fc at the 100 Hz setting | 60 to 140 Hz | 89.1 | 70.6 | 116.2 |
| fc at the 320 Hz setting | 192 to 448 Hz | 283.7 | 222.6 | 372.0 |
| fc at the 1000 Hz setting | 600 to 1400 Hz | 882.6 | 682.0 | 1173 |
| tuning ratio | 7.5 to 12.5 | 9.90 | 9.66 | 10.09 |
| gain at 10 fc | -1 to +0.5 dB | +0.06 | +0.03 | +0.10 |
| attenuation at fc/4 | at least 22 dB | 24.0 | 23.9 | 24.0 |
| dynamic range | at least 50 dB (53 stretch) | 57.7 | 57.9 | 57.0 |
| ripple at 1 kHz | at least 40 dB | 70.2 | 70.3 | 69.3 |
| ripple at 100 kHz | at least 40 dB | 59.7 | 59.6 | 59.9 |
| supply current, 1000 Hz setting | at most 8 µA (tt) | 1.81 | 1.82 | 1.85 |
| drift and step rejection | at least 30 dB | 42.0 | 37.7 | 46.8 |
| follower phase margin | at least 45° | 72.5 | 74.2 | 70.4 |
| start-up settling | at most 20 ms | 8.7 | 11.2 | 6.4 |

The offset and DC-margin rows, the corners of the last design changes and
the rows that are not met yet are listed in `signoff/pending` and printed by
every CI run. The Verilog-A model's agreement with the transistors has no
bench yet.

## 3. Design values that moved

The design values of the plan stand except for those below, and the budget
reasoning is restated for each.

- The tuning settings are PTAT voltages of -47.4, 0 and +48.3 mV at 300 K,
  not ±42 mV. The slope factor of M4 and M5 reads about 1.59 at their
  current, so `ln 3.16` needs 47 mV. Rf is 0.35 µm by 182 µm, and the
  tuning current stays within about ±40 nA at 300 K.
- Each drawn half of the degeneration is 4.2 MΩ (one device of 1142 µm for
  both halves), which puts the 320 Hz setting at 0.886 of its target at tt,
  as the plan's centring at 0.88 asks.
- Full scale reads 76 to 81 nA peak across the corners, above the plan's
  60 nA, so the signal share of integrator A at the 100 Hz setting grows
  to about 8 nA.
- The supply current at the 1000 Hz setting is 1.81 µA at tt against the
  plan's 1.46 µA. Each follower half has a level shifter of 50 nA (0.2 µA
  over four halves), and the tuning block needs replica branches for the
  reference level and the `va` buffer (0.16 µA against 0.05 µA). The limit
  is 8 µA.

## 4. Tools and set-up

The project needs ngspice, OpenVAF, Python 3 with the packages in
`requirements.txt`, and `signoff`, the sign-off tool that judges every row
of the specification. The last line of `signoff run` is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`.

Two commands cover the set-up.

    make signoff    # signoff run, whole, on every configuration in signoff/
    make test       # the Python tests of the measurements

`make BENCH CORNER=slow` runs one bench at one corner through `signoff sim`
(benches: tuning, response, dynamic, ripple, offset, supply, highpass, loop,
startup), and `make model` compiles the Verilog-A model. `.ci/run` installs
the Python packages, runs `make test`, compiles the model and runs
`make signoff`.

## 5. Documents

- `doc/design_review.rst` holds the findings of the plan's review with their
  fixes and the runs that cover them.
- `doc/failures.rst` keeps each design failure with its cause and fix.
