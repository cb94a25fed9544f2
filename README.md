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

The figures below come from one whole `signoff run signoff/highpass.toml`
on 2026-12-22, on the schematic with estimated wire loads (no block is
drawn, so none is extracted). Offset and DC margin come from 30 fixed-seed
mismatch samples at tt; every other figure is one run without mismatch at
each corner. The project's own rows, `dc_margin` and `peaking`, are marked.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| fc at the 100 Hz setting | 60 to 140 Hz | 88.6 | 69.7 | 116.4 |
| fc at the 320 Hz setting | 192 to 448 Hz | 281.5 | 219.4 | 371.8 |
| fc at the 1000 Hz setting | 600 to 1400 Hz | 875.3 | 670.9 | 1171.1 |
| tuning ratio | 7.5 to 12.5 | 9.88 | 9.63 | 10.07 |
| gain at 10 fc | -1 to +0.5 dB | +0.06 | +0.03 | +0.10 |
| attenuation at fc/4 | at least 22 dB | 24.0 | 23.9 | 24.0 |
| peaking (project row) | at most 0.5 dB | 0.005 | 0.001 | 0.014 |
| full scale, 1 kHz at 1% THD | (about 60 nA planned) | 79.5 nA | 81.1 nA | 75.9 nA |
| output noise, 20 Hz to 10 kHz | | 74.1 pA | 72.5 pA | 76.4 pA |
| dynamic range | at least 50 dB (53 stretch) | 57.6 | 58.0 | 57.0 |
| ripple at 1 kHz | at least 40 dB | 70.3 | 70.4 | 69.3 |
| ripple at 100 kHz | at least 40 dB | 65.8 | 71.0 | 64.4 |
| offset, sigma of 30 samples | at most 4% | 2.25% | | |
| DC margin of integrator A, 100 Hz setting (project row) | above 0 nA in every sample | 14.6 to 21.9 nA | | |
| supply current, 1000 Hz setting | at most 8 µA (tt) | 1.83 µA | | |
| drift and step rejection | at least 30 dB | 41.9 | 37.4 | 46.8 |
| follower phase margin | at least 45° | 69.5 | 71.1 | 67.9 |
| start-up settling | at most 20 ms | 8.8 | 11.2 | 6.4 |

The model's agreement with the transistors has no bench yet, so the sign-off
ends in SIGNOFF OPEN with that row in `signoff/pending`, which every CI run
prints. The planted fault (the 1/2 copy of the output mirror drawn as a full
copy) is caught by the peaking row at all three corners (0.90 to 1.37 dB).
The whole sign-off took 116 s on 8 cores, and the whole CI run (`.ci/run`)
from a fresh clone with an empty HOME took 132 to 147 s over three runs and
gave the same figures.

## 3. Design values that moved

The design values of the plan stand except for those below, and the budget
reasoning is restated for each.

- The tuning settings are PTAT voltages of -46.9, +0.5 and +48.8 mV at
  300 K, not -42, 0 and +42 mV. The slope factor of M4 and M5 reads about
  1.59 at their current, so `ln 3.16` needs 47 mV, and the 0.5 mV offset
  makes up for the 1 GΩ load of the itune pin in the bench. Rf is 0.35 µm
  by 182 µm, and the tuning current stays within about ±40 nA at 300 K.
- Each drawn half of the degeneration is 4.2 MΩ (one device of 1142 µm for
  both halves), which puts the 320 Hz setting at 0.886 of its target at tt,
  as the plan's centring at 0.88 asks.
- Full scale reads 76 to 81 nA peak across the corners, above the plan's
  60 nA, so the signal share of integrator A at the 100 Hz setting grows
  to 7 to 8.4 nA at tt. A still keeps 14.6 nA or more of DC margin in every
  sample.
- Every node between a poly resistor and a PMOS source has a 1 µm² n+
  diode to `vss`. It is reverse-biased in operation and keeps the node out
  of a false solution of the kit's resistor model (see the design failure
  record).
- The nb bias line is the iref pin itself, and the reference diode has no
  gate resistor.
- The supply current at the 1000 Hz setting is 1.83 µA at tt against the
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
