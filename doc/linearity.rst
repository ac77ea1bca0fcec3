Linearity
=========

This record is written by ``benches/linearity.py`` (``make linearity``). At each corner the model
bench runs with ``MODEL_SWEEP=full``, so the transistors' coherent two-tone transient (5.75 and
5.8 GHz, high gain) runs at five levels per tone instead of one. The model is fitted as in
CI, with its third-order term taken from the transistors' level at -30 dBm, and then runs the same
five levels. Output powers are into the 100-ohm differential load, and IM3 is the stronger of the
two third-order products. The fifth-order column is the stronger product at 3 f1 - 2 f2 or
3 f2 - 2 f1, next to the IM3 bins.

Both intercepts come from lines of slope 1 and 3 fitted over the same levels. These are the longest
run of adjacent levels, at least three, whose steps have slopes within 0.15 of 1 and 0.45 of 3 for
the transistors. Where the transistors have no such run, the model's lines are fitted over its own
run and the transistors' IIP3 is left blank. The IIP3 at a single level is the input level plus
half the ratio of fundamental to IM3, as CI takes it at -30 dBm. The model's P1dB comes from the bench's single-tone sweep at 5.75 GHz. Each
section holds the last run at its corner, and a run rewrites only its own corners.

tt
--

Run with ``python3 benches/linearity.py --jobs 3`` on 2026-12-24 23:06 UTC, at commit 3450862c5d, in 29 minutes (signoff exit status 0).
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
   * - -40
     - -23.8
     - -76.0
     - -
     - -79.4
     - -13.87
     - -23.3
     - -81.9
     - -
     - -10.73
   * - -35
     - -18.7
     - -66.1
     - 1.98
     - -73.6
     - -11.31
     - -18.4
     - -67.2
     - 2.93
     - -10.59
   * - -30
     - -13.8
     - -52.9
     - 2.65
     - -64.1
     - -10.47
     - -13.6
     - -52.6
     - 2.92
     - -10.49
   * - -25
     - -9.0
     - -43.9
     - 1.79
     - -52.8
     - -7.57
     - -9.1
     - -38.7
     - 2.78
     - -10.23
   * - -20
     - -5.2
     - -26.9
     - 3.40
     - -46.8
     - -9.13
     - -5.7
     - -26.2
     - 2.49
     - -9.73

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Levels of the transistors' slope-1 and slope-3 lines (dBm)
     - none
   * - Levels of the model's lines (dBm)
     - -40, -35, -30, -25
   * - IIP3, transistors (dBm)
     - -
   * - IIP3, model (dBm)
     - -10.51
   * - Model minus transistors (dB)
     - -
   * - Input P1dB, model (dBm)
     - -19.54

Failed:

- transistor IIP3: fewer than three adjacent levels have slopes near 1 and 3

ss_cold
-------

Run with ``python3 benches/linearity.py --jobs 3`` on 2026-12-24 23:06 UTC, at commit 3450862c5d, in 24 minutes (signoff exit status 0).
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
   * - -40
     - -23.0
     - -74.8
     - -
     - -85.6
     - -14.10
     - -22.4
     - -81.0
     - -
     - -10.68
   * - -35
     - -18.0
     - -65.3
     - 1.89
     - -80.9
     - -11.33
     - -17.4
     - -66.5
     - 2.91
     - -10.48
   * - -30
     - -13.0
     - -52.4
     - 2.58
     - -61.1
     - -10.30
     - -12.6
     - -51.9
     - 2.91
     - -10.35
   * - -25
     - -8.3
     - -42.4
     - 1.99
     - -50.8
     - -7.93
     - -8.1
     - -38.0
     - 2.78
     - -10.05
   * - -20
     - -4.5
     - -26.0
     - 3.29
     - -42.1
     - -9.28
     - -4.6
     - -25.4
     - 2.52
     - -9.60

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Levels of the transistors' slope-1 and slope-3 lines (dBm)
     - none
   * - Levels of the model's lines (dBm)
     - -40, -35, -30, -25
   * - IIP3, transistors (dBm)
     - -
   * - IIP3, model (dBm)
     - -10.39
   * - Model minus transistors (dB)
     - -
   * - Input P1dB, model (dBm)
     - -19.26

Failed:

- transistor IIP3: fewer than three adjacent levels have slopes near 1 and 3

ss_hot
------

Run with ``python3 benches/linearity.py --jobs 3`` on 2026-12-24 23:06 UTC, at commit 3450862c5d, in 30 minutes (signoff exit status 0).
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
   * - -40
     - -23.9
     - -80.0
     - -
     - -98.6
     - -11.97
     - -23.3
     - -87.2
     - -
     - -8.06
   * - -35
     - -18.9
     - -63.8
     - 3.23
     - -83.1
     - -12.54
     - -18.4
     - -73.3
     - 2.77
     - -7.51
   * - -30
     - -14.0
     - -59.0
     - 0.98
     - -73.0
     - -7.51
     - -13.5
     - -58.5
     - 2.97
     - -7.47
   * - -25
     - -9.2
     - -44.4
     - 2.91
     - -51.4
     - -7.39
     - -8.8
     - -43.9
     - 2.93
     - -7.43
   * - -20
     - -5.2
     - -28.0
     - 3.29
     - -46.5
     - -8.62
     - -4.6
     - -30.5
     - 2.68
     - -7.06

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Levels of the transistors' slope-1 and slope-3 lines (dBm)
     - none
   * - Levels of the model's lines (dBm)
     - -40, -35, -30, -25
   * - IIP3, transistors (dBm)
     - -
   * - IIP3, model (dBm)
     - -7.62
   * - Model minus transistors (dB)
     - -
   * - Input P1dB, model (dBm)
     - -16.53

Failed:

- transistor IIP3: fewer than three adjacent levels have slopes near 1 and 3

ff_cold
-------

Run with ``python3 benches/linearity.py --jobs 3`` on 2026-12-24 23:06 UTC, at commit 3450862c5d, in 27 minutes (signoff exit status 0).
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
   * - -40
     - -24.0
     - -71.3
     - -
     - -79.1
     - -16.34
     - -23.6
     - -80.7
     - -
     - -11.47
   * - -35
     - -19.0
     - -63.8
     - 1.51
     - -79.0
     - -12.60
     - -18.7
     - -66.5
     - 2.85
     - -11.13
   * - -30
     - -14.0
     - -52.1
     - 2.34
     - -67.2
     - -10.96
     - -13.9
     - -52.0
     - 2.89
     - -10.97
   * - -25
     - -9.3
     - -43.4
     - 1.73
     - -56.5
     - -7.93
     - -9.6
     - -38.2
     - 2.77
     - -10.70
   * - -20
     - -5.6
     - -26.2
     - 3.46
     - -51.8
     - -9.71
     - -6.3
     - -25.9
     - 2.46
     - -10.20

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Levels of the transistors' slope-1 and slope-3 lines (dBm)
     - none
   * - Levels of the model's lines (dBm)
     - -40, -35, -30, -25
   * - IIP3, transistors (dBm)
     - -
   * - IIP3, model (dBm)
     - -11.07
   * - Model minus transistors (dB)
     - -
   * - Input P1dB, model (dBm)
     - -20.09

Failed:

- transistor IIP3: fewer than three adjacent levels have slopes near 1 and 3
