Corners and crossings
=====================

1. Crossings
------------

The sign-off corners pair slow transistors with low supply, cold and high
sheet values, and fast transistors with high supply, hot and low sheet
values. The crossings below take the other pairings that the specification's
ranges allow. The shortest bench of each block was run once at each of them
by ``make crossings`` (``signoff sim`` on ``benches/crossings.toml``, no
mismatch) on 2026-12-23, with the drawn core extracted and the bias tree and
mirrors as schematics.

The crossings are defined in the following table.

.. list-table::
   :header-rows: 1

   * - Name
     - Transistors
     - Supply
     - Temperature
     - res_xhigh_po and MIM
   * - fast_hot_low
     - ff
     - 1.62 V
     - 70 °C
     - low
   * - slow_cold_high
     - ss
     - 1.98 V
     - 0 °C
     - high
   * - ss_low_rc
     - ss
     - 1.62 V
     - 0 °C
     - low
   * - ff_high_rc
     - ff
     - 1.98 V
     - 70 °C
     - high

Every row held at every crossing. The figures are given in the following
table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - fast_hot_low
     - slow_cold_high
     - ss_low_rc
     - ff_high_rc
   * - fc at the 100 Hz setting (Hz)
     - 60 to 140
     - 115.7
     - 70.4
     - 119.2
     - 68.7
   * - fc at the 320 Hz setting (Hz)
     - 192 to 448
     - 369.1
     - 220.9
     - 372.7
     - 219.8
   * - fc at the 1000 Hz setting (Hz)
     - 600 to 1400
     - 1160.0
     - 672.7
     - 1134.6
     - 690.9
   * - tuning ratio
     - 7.5 to 12.5
     - 10.03
     - 9.55
     - 9.52
     - 10.05
   * - gain at 10 fc (dB)
     - -1 to +0.5
     - +0.10
     - +0.04
     - +0.07
     - +0.06
   * - attenuation at fc/4 (dB)
     - at least 22
     - 24.1
     - 24.0
     - 24.0
     - 24.1
   * - peaking (dB, project row)
     - at most 0.5
     - 0.017
     - 0.003
     - 0.009
     - 0.006
   * - full scale (nA)
     -
     - 76.1
     - 80.5
     - 82.2
     - 75.2
   * - dynamic range (dB)
     - at least 50
     - 57.0
     - 57.9
     - 57.8
     - 57.2
   * - E swing at full scale (V)
     - at most 0.18 (loop bench)
     - 0.138
     - 0.116
     - 0.150
     - 0.107
   * - phase margin, worst loop (°)
     - at least 45
     - 62.8
     - 70.3
     - 65.8
     - 67.7
   * - start-up (ms)
     - at most 20
     - 6.7
     - 11.3
     - 7.4
     - 10.1
   * - supply current (µA)
     - at most 8
     - 1.83
     - 1.83
     - 1.81
     - 1.85
   * - drift and step rejection (dB)
     - at least 30
     - 46.8
     - 37.8
     - 46.9
     - 37.8

The cutoff follows the passives, so the two crossings with low sheet values
sit near the fast corner and the two with high values near the slow corner.
The largest E swing, 0.150 V at ss_low_rc, stays inside the ±0.18 V that the
loop bench forces. No case was added to CI, because no block stopped working
or missed a row.
