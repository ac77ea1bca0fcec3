Linearity
=========

This record is written by ``benches/linearity.py`` (``make linearity``). At each corner the model
bench runs with ``MODEL_SWEEP=full``, so the transistors' coherent two-tone transient (5.75 and
5.8 GHz, high gain) runs at five levels per tone from -45 to -25 dBm instead of the two of CI. The
transient holds a fixed trapezoidal step of 9.77 ps, settles for 20 ns and records 20 ns. The model
is fitted as in CI, with its third-order term set over the transistors' levels at -35 and -30 dBm
and the share of its soft limit set by the transistors' single-tone compression at -20 and
-15 dBm. It then runs the same five levels. Output powers are into the 100-ohm differential load,
and IM3 is the stronger of the two third-order products. The fifth-order column is the stronger
product at 3 f1 - 2 f2 or 3 f2 - 2 f1.

Both intercepts come from lines of slope 1 and 3 fitted over the same levels. These are the longest
run of adjacent levels, at least two, whose steps have slopes within 0.15 of 1 and 0.2 of 3 for
the transistors, and where the fifth-order products lie at least 20 dB under the weaker IM3. A
level whose bins of the seventh and ninth orders lie less than 20 dB under the weaker IM3 is not
read at all, because its record holds a floor or has not settled. Where the transistors have no
such run, the model's lines are fitted over its own run and the transistors' IIP3 is left blank.
The IIP3 at a single level is the input level plus half the ratio of fundamental to IM3. The
model's P1dB comes from the bench's single-tone sweep at 5.8 GHz. Each section holds the last run at
its corner, and a run rewrites only its own corners.

tt
--

Run with ``python3 benches/linearity.py --jobs 4`` on 2026-12-25 08:15 UTC, at commit f670cfed69, in 12 minutes (signoff exit status 0).
Netlists: lna_core, lna_bias, lna_switch extracted by Magic, the other cells as drawn in cells/.

.. list-table::
   :header-rows: 1

   * - Input per tone (dBm)
     - Transistors, fundamental (dBm)
     - Transistors, IM3 (dBm)
     - Transistors, IM3 slope
     - Transistors, fifth order (dBm)
     - Transistors, IIP3 at this level (dBm)
     - Model, fundamental (dBm)
     - Model, IM3 (dBm)
     - Model, IM3 slope
     - Model, IIP3 at this level (dBm)
   * - -45
     - -28.5
     - -104.8
     - -
     - -133.9
     - -6.89
     - -28.2
     - -105.0
     - -
     - -6.61
   * - -40
     - -23.5
     - -89.7
     - 3.02
     - -125.7
     - -6.93
     - -23.2
     - -89.9
     - 3.02
     - -6.65
   * - -35
     - -18.6
     - -74.7
     - 3.01
     - -114.4
     - -6.96
     - -18.3
     - -74.7
     - 3.05
     - -6.80
   * - -30
     - -13.7
     - -59.6
     - 3.00
     - -99.9
     - -7.02
     - -13.3
     - -59.0
     - 3.14
     - -7.19
   * - -25
     - -9.0
     - -44.4
     - 3.04
     - -81.1
     - -7.27
     - -8.7
     - -42.6
     - 3.28
     - -8.06

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Levels of the transistors' slope-1 and slope-3 lines (dBm)
     - -45, -40, -35, -30, -25
   * - Levels of the model's lines (dBm)
     - -45, -40, -35, -30, -25
   * - IIP3, transistors (dBm)
     - -7.01
   * - IIP3, model (dBm)
     - -7.06
   * - Model minus transistors (dB)
     - -0.05
   * - Input P1dB, model (dBm)
     - -17.25

No run failed.

ss_cold
-------

Run with ``python3 benches/linearity.py --jobs 4`` on 2026-12-25 08:15 UTC, at commit f670cfed69, in 12 minutes (signoff exit status 0).
Netlists: lna_core, lna_bias, lna_switch extracted by Magic, the other cells as drawn in cells/.

.. list-table::
   :header-rows: 1

   * - Input per tone (dBm)
     - Transistors, fundamental (dBm)
     - Transistors, IM3 (dBm)
     - Transistors, IM3 slope
     - Transistors, fifth order (dBm)
     - Transistors, IIP3 at this level (dBm)
     - Model, fundamental (dBm)
     - Model, IM3 (dBm)
     - Model, IM3 slope
     - Model, IIP3 at this level (dBm)
   * - -45
     - -27.7
     - -102.3
     - -
     - -130.3
     - -7.72
     - -27.2
     - -101.8
     - -
     - -7.71
   * - -40
     - -22.7
     - -87.2
     - 3.02
     - -121.8
     - -7.78
     - -22.2
     - -86.8
     - 3.00
     - -7.73
   * - -35
     - -17.8
     - -72.1
     - 3.01
     - -109.8
     - -7.82
     - -17.3
     - -71.7
     - 3.01
     - -7.78
   * - -30
     - -12.9
     - -57.1
     - 3.00
     - -93.4
     - -7.87
     - -12.4
     - -56.6
     - 3.03
     - -7.91
   * - -25
     - -8.3
     - -42.3
     - 2.97
     - -72.3
     - -7.99
     - -7.7
     - -41.2
     - 3.06
     - -8.24

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Levels of the transistors' slope-1 and slope-3 lines (dBm)
     - -45, -40, -35, -30, -25
   * - Levels of the model's lines (dBm)
     - -45, -40, -35, -30, -25
   * - IIP3, transistors (dBm)
     - -7.84
   * - IIP3, model (dBm)
     - -7.87
   * - Model minus transistors (dB)
     - -0.04
   * - Input P1dB, model (dBm)
     - -17.34

No run failed.

ss_hot
------

Run with ``python3 benches/linearity.py --jobs 4`` on 2026-12-25 08:15 UTC, at commit f670cfed69, in 11 minutes (signoff exit status 0).
Netlists: lna_core, lna_bias, lna_switch extracted by Magic, the other cells as drawn in cells/.

.. list-table::
   :header-rows: 1

   * - Input per tone (dBm)
     - Transistors, fundamental (dBm)
     - Transistors, IM3 (dBm)
     - Transistors, IM3 slope
     - Transistors, fifth order (dBm)
     - Transistors, IIP3 at this level (dBm)
     - Model, fundamental (dBm)
     - Model, IM3 (dBm)
     - Model, IM3 slope
     - Model, IIP3 at this level (dBm)
   * - -45
     - -28.7
     - -104.8
     - -
     - -134.3
     - -6.92
     - -28.2
     - -104.8
     - -
     - -6.71
   * - -40
     - -23.7
     - -89.8
     - 3.02
     - -125.6
     - -6.97
     - -23.2
     - -89.8
     - 3.01
     - -6.75
   * - -35
     - -18.7
     - -74.7
     - 3.00
     - -113.5
     - -6.99
     - -18.3
     - -74.6
     - 3.04
     - -6.86
   * - -30
     - -13.8
     - -59.8
     - 2.99
     - -97.6
     - -7.02
     - -13.4
     - -59.0
     - 3.11
     - -7.16
   * - -25
     - -9.1
     - -45.0
     - 2.96
     - -78.7
     - -7.09
     - -8.7
     - -42.9
     - 3.22
     - -7.86

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Levels of the transistors' slope-1 and slope-3 lines (dBm)
     - -45, -40, -35, -30, -25
   * - Levels of the model's lines (dBm)
     - -45, -40, -35, -30, -25
   * - IIP3, transistors (dBm)
     - -7.00
   * - IIP3, model (dBm)
     - -7.07
   * - Model minus transistors (dB)
     - -0.07
   * - Input P1dB, model (dBm)
     - -17.03

No run failed.

ff_cold
-------

Run with ``python3 benches/linearity.py --jobs 4`` on 2026-12-25 08:15 UTC, at commit f670cfed69, in 10 minutes (signoff exit status 0).
Netlists: lna_core, lna_bias, lna_switch extracted by Magic, the other cells as drawn in cells/.

.. list-table::
   :header-rows: 1

   * - Input per tone (dBm)
     - Transistors, fundamental (dBm)
     - Transistors, IM3 (dBm)
     - Transistors, IM3 slope
     - Transistors, fifth order (dBm)
     - Transistors, IIP3 at this level (dBm)
     - Model, fundamental (dBm)
     - Model, IM3 (dBm)
     - Model, IM3 slope
     - Model, IIP3 at this level (dBm)
   * - -45
     - -28.8
     - -105.3
     - -
     - -133.7
     - -6.75
     - -28.6
     - -105.6
     - -
     - -6.47
   * - -40
     - -23.8
     - -90.2
     - 3.02
     - -126.2
     - -6.80
     - -23.6
     - -90.5
     - 3.02
     - -6.52
   * - -35
     - -18.8
     - -75.1
     - 3.01
     - -116.3
     - -6.84
     - -18.6
     - -75.2
     - 3.06
     - -6.68
   * - -30
     - -13.9
     - -60.0
     - 3.03
     - -102.3
     - -6.95
     - -13.7
     - -59.4
     - 3.16
     - -7.13
   * - -25
     - -9.2
     - -43.9
     - 3.23
     - -70.6
     - -7.68
     - -9.0
     - -42.9
     - 3.31
     - -8.08

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Levels of the transistors' slope-1 and slope-3 lines (dBm)
     - -45, -40, -35, -30
   * - Levels of the model's lines (dBm)
     - -45, -40, -35, -30
   * - IIP3, transistors (dBm)
     - -6.84
   * - IIP3, model (dBm)
     - -6.70
   * - Model minus transistors (dB)
     - 0.14
   * - Input P1dB, model (dBm)
     - -17.29

No run failed.
