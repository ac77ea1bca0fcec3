itabi-lna datasheet
===================

Description
-----------

itabi-lna is a differential low-noise amplifier macro for the 5.725 to 5.825 GHz WLAN band in IHP
SG13G2, with two gain states and a built-in self-test of the gain step. Each half stacks two
common-source sg13_lv_nmos stages on one current (current reuse). The first stage is inductively
degenerated, and the second stage, of half its width, sits above it behind an inductive interstage
match with its source bypassed. A replica-mirror bias sets the core current from a 50 uA reference.
A PMOS shunt between the second-stage drains, with a switched re-match of the output, sets the gain
state without drawing current. A source-follower peak detector turns the output amplitude into a DC
level, and a self-test sequencer with three holds and a comparator checks the gain step on the
tester from one -25 dBm tone.

- Two gain states from one bias current, with 100-ohm differential input and output.
- Analog and logic supplies from 1.08 to 1.32 V each, -20 to 85 C.
- Self-test of the gain step with a latched pass bit, and a detector output for the tester.
- A Verilog-A model of both gain states, the noise, the third-order term and the detector, fitted at
  each corner from transistor runs.

Block diagram
-------------

::

                          vdd
                           |
                          L3
                           |
                           +---- C_out ----+---- rf_outp
                           |               |
        VG2 --Rb2---+---| M2 (W1/2)        +---- lna_switch: shunt and output re-match
                    |      |
                    L2    src2 ===== C_byp to src2 of the other half
                    |      |
                    C2    L1
                    |      |
                    +------+ d1
                           |
   rf_inp --C_in--Lg--+---| M1 (W1)
                      |    |
              VG1 --Rb1   Ls
                           |
                          vss

   lna_bias:     iref 50 uA -> replica half-stack and OTA -> VG1, and VG2 = vdd (filtered)
   detector:     rf_outp, rf_outn -> peak_detector -> hold node -> pad drivers -> det_out, det_ref
   self-test:    hold node -> track_hold (V0, VH, VL) -> latch_comparator -> lna_selftest
                 lna_selftest <- strobe, rst_n, test_en, gain_high
                 lna_selftest -> gain state, holds, comparator clock, test_pass, test_done

Only one half of the core is drawn above, without its neutralisation capacitors. The ten inductors
are lumped models (ind_q10, Q of 10 at 5.775 GHz) outside the drawn core.

Inductors
---------

The integrator places the ten spirals, one of each below for each half. Each model carries its RF
loss for a Q of 10 at 5.775 GHz and, apart from it, a DC resistance of 0.72 ohm/nH, which is a hand
estimate for a TopMetal2 spiral and not a kit figure. The bias replica copies the DC resistance of
Ls and L1 (58/6 times each, in lna_bias), because the core current flows through both, so the core
current follows that estimate. The bias bench gives the core current with the estimate halved and
doubled in every inductor.

.. begin generated: inductors

.. list-table:: ind_q10 instances of cells/lna_amp.spice
   :header-rows: 1

   * - Inductor (each half)
     - L (nH)
     - DC resistance estimate (ohm)
     - RF series loss (ohm)
   * - Lg
     - 3
     - 2.16
     - 10.89
   * - Ls
     - 1.8
     - 1.30
     - 6.53
   * - L1
     - 1.9
     - 1.37
     - 6.89
   * - L2
     - 1
     - 0.72
     - 3.63
   * - L3
     - 1.45
     - 1.04
     - 5.26

.. end generated: inductors

.. begin generated: core_current

.. list-table:: bias bench of run build/signoff/lna
   :header-rows: 1

   * - Corner
     - Core current (mA)
     - DC resistance halved (mA)
     - DC resistance doubled (mA)
   * - tt
     - 6.687
     - 6.879
     - 6.342
   * - ss_cold
     - 6.534
     - 6.732
     - 6.18
   * - ss_hot
     - 6.647
     - 6.83
     - 6.318
   * - ff_cold
     - 6.687
     - 6.885
     - 6.331

.. end generated: core_current

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 66

   * - Pin
     - Type
     - Level
     - Function
   * - rf_inp, rf_inn
     - in
     - RF
     - 100-ohm differential input, DC-blocked inside
   * - rf_outp, rf_outn
     - out
     - RF
     - 100-ohm differential output, DC-blocked inside
   * - gain_high
     - in
     - vddd
     - gain state in normal operation (1 = high gain)
   * - test_en
     - in
     - vddd
     - the self-test owns the gain state while 1
   * - strobe
     - in
     - vddd
     - tester strobe, each rising edge advances the self-test
   * - rst_n
     - in
     - vddd
     - asynchronous self-test reset, active low
   * - test_pass, test_done
     - out
     - vddd
     - latched self-test result, sequence complete
   * - det_out
     - out
     - analog
     - detector level, through its own pad driver
   * - det_ref
     - out
     - analog
     - no-signal replica of det_out, a coarse monitor only
   * - iref
     - in
     - analog
     - 50 uA reference current sunk by the macro
   * - vdd
     - supply
     -
     - analog supply
   * - vddd
     - supply
     -
     - logic supply
   * - vss
     - supply
     -
     - ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Range
     - Note
   * - Analog supply vdd
     - 1.08 to 1.32 V
     - independent of vddd
   * - Logic supply vddd
     - 1.08 to 1.32 V
     - independent of vdd, either supply may be the higher
   * - Temperature
     - -20 to 85 C
     -
   * - Reference current iref
     - 50 uA
     - sunk by the macro
   * - Source and load
     - 100 ohm differential
     - through the bondwire, pad and load models below
   * - Tester channel on det_out and det_ref
     - 50 pF and 1 Mohm
     - the largest load the pad drivers are specified for
   * - Strobe period during the self-test
     - 25 ns to 1 us, and at least 40 ns from strobe 4 to strobe 5
     - 25 ns is the shortest period that was run

The figures below are held at four corners, and a few rows run at their own corner or crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - vdd and vddd
     - Temperature
     - Resistors, capacitors
   * - tt
     - typical
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.08 V
     - -20 C
     - wcs
   * - ss_hot
     - slow
     - 1.08 V
     - 85 C
     - wcs
   * - ff_cold
     - fast
     - 1.32 V
     - -20 C
     - bcs

Every bench drives the inputs from 50 ohm a side through a bondwire (about 1 nH with its loss) and
a pad model (pad capacitance and the kit's ESD diode pair). Each output carries its pad, a mixer-like
load (an AC-coupled sg13_lv_nmos gate biased through rppd) and 50 ohm. det_out and det_ref each see
a tester channel of 50 pF and 1 Mohm, and iref comes from a 50 uA source with 1 Mohm beside it.

Electrical characteristics
--------------------------

That run is the ``signoff run signoff/lna.toml`` of one whole ``.ci/run`` on a clean clone of commit
52f4275, made on 2026-12-25 with an empty HOME on 8 cores (2110 s for the whole CI).

.. begin generated: source

The tables and plots of this datasheet are generated by ``make plots RUN=build/signoff/lna``, which
runs ``doc/plots.py`` and ``doc/datasheet_tables.py``. The figures of the extracted cells, the
schematic, the RTL and the flow are from the signoff run ``build/signoff/lna`` (signoff 1.6c,
verdict PASS, failed checks: none), and the model figures from its own model bench (model bench at
tt, ss_cold, ss_hot, ff_cold). A corner that the run did not reach reads 'not in this run'.

.. end generated: source

Every row of the specification and every row the project adds is listed below. Least and greatest
are taken over all the runs of a row, which are the four corners for most rows, the mismatch samples
for a row that names samples, and the row's own corner or crossing otherwise. The typical figure is
the one at tt. A row whose bench is not in the run reads 'not in this run'.

The view column says what was simulated:

- extracted cells: the drawn core, bias and switch extracted from their layout, named in the column.
  The detector, holds, comparator and logic buffers are not drawn, so they are schematic in every
  run.
- schematic: every cell as a schematic.
- model: the Verilog-A model, fitted at each corner to the extracted cells of that corner.
- RTL with a behavioural model: the sequencer's RTL around a model of the detector path with levels
  typed in from tt runs.
- the flow's Liberty corners: the routed sequencer, timed at the flow's slow and fast corners.

.. begin generated: characteristics

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 12 12 8 20 14

   * - Row
     - Limit
     - Least
     - Typical
     - Greatest
     - Status
     - View
     - Run
   * - s21_high
     - >= 10 dB
     - 16.35 (ff_cold)
     - 16.67 (tt)
     - 17.6 (ss_cold)
     - met
     - extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 4 runs
   * - nf
     - <= 5 dB
     - 2.817 (ff_cold)
     - 3.256 (tt)
     - 3.886 (ss_hot)
     - met
     - extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 4 runs
   * - nf_typical
     - <= 3.5 dB
     - 3.256 (tt)
     - 3.256 (tt)
     - 3.256 (tt)
     - stretch, met
     - extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 1 run
   * - s11
     - <= -7 dB
     - -17.84 (ff_cold)
     - -14.96 (tt)
     - -12.15 (ss_hot)
     - met
     - extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 4 runs
   * - gain_step
     - >= 6 dB
     - 6.973 (ss_hot)
     - 7.087 (tt)
     - 7.219 (ff_cold)
     - met
     - extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 4 runs
   * - stability
     - >= 1
     - 1.016 (ss_cold)
     - 1.016 (tt)
     - 1.017 (ff_cold)
     - met
     - extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 4 runs
   * - bias_stability
     - >= 45 deg
     - 73.97 (ff_cold)
     - 79.84 (tt)
     - 83.89 (ss_hot)
     - met
     - extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 4 runs
   * - detector_step
     - <= 1.5 dB
     - 0.3322 (ss_cold)
     - 0.375 (tt)
     - 0.3763 (ff_cold)
     - met
     - extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 4 runs
   * - detector_step_mismatch
     - <= 1.5 dB
     - 0.3568 (tt sample 5)
     - -
     - 0.3833 (tt sample 1)
     - met
     - extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 8 runs
   * - headroom
     - >= 150 mV
     - 177.5 (ss_cold)
     - 177.5 (ss_cold)
     - 177.5 (ss_cold)
     - met
     - extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 1 run
   * - power
     - <= 10 mW
     - 8.915 (tt)
     - 8.915 (tt)
     - 8.915 (tt)
     - met
     - extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 1 run
   * - function_typical
     - >= 1
     - 1 (tt)
     - 1 (tt)
     - 1 (tt)
     - met
     - extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 1 run
   * - function
     - >= 1
     - 1 (tt)
     - 1 (tt)
     - 1 (tt)
     - met
     - extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 4 runs
   * - function_mismatch
     - >= 1
     - 1 (tt sample 1)
     - -
     - 1 (tt sample 1)
     - met
     - extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 4 runs
   * - model_s21
     - <= 1 dB
     - 0.002 (ff_cold)
     - 0.017 (tt)
     - 0.0479 (ss_hot)
     - met
     - model fitted to the extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 4 runs
   * - iip3
     - >= -14 dBm
     - -7.743 (ss_cold)
     - -6.806 (tt)
     - -6.698 (ff_cold)
     - met
     - model fitted to the extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 4 runs
   * - p1db
     - >= -22 dBm
     - -17.28 (ss_cold)
     - -17.18 (tt)
     - -16.96 (ss_hot)
     - stretch, met
     - model fitted to the extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 4 runs
   * - logic_bench
     - <= 0
     - 0 (tt)
     - 0 (tt)
     - 0 (tt)
     - met
     - RTL with a behavioural model
     - build/signoff/lna, 1 run
   * - logic_reset
     - <= 0
     - 0 (tt)
     - 0 (tt)
     - 0 (tt)
     - met
     - RTL with a behavioural model
     - build/signoff/lna, 1 run
   * - flow_violations
     - <= 0
     - 0 (tt)
     - 0 (tt)
     - 0 (tt)
     - met
     - the flow's Liberty corners
     - build/signoff/lna, 1 run
   * - flow_setup_slack
     - >= 0 ns
     - 6.592 (tt)
     - 6.592 (tt)
     - 6.592 (tt)
     - met
     - the flow's Liberty corners
     - build/signoff/lna, 1 run
   * - flow_hold_slack
     - >= 0 ns
     - 0.2547 (tt)
     - 0.2547 (tt)
     - 0.2547 (tt)
     - met
     - the flow's Liberty corners
     - build/signoff/lna, 1 run
   * - function_mismatch_ff_hot
     - >= 1
     - 1 (ff_cold edge_sequence=1 temp=85 vdd=1.08 vddd=1.08 sample 1)
     - -
     - 1 (ff_cold edge_sequence=1 temp=85 vdd=1.08 vddd=1.08 sample 1)
     - met
     - extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 8 runs
   * - function_window_low
     - >= 1
     - 1 (ff_cold edge_sequence=1 temp=85 vdd=1.08 vddd=1.08 sample 1)
     - -
     - 1 (ff_cold edge_sequence=1 temp=85 vdd=1.08 vddd=1.08 sample 1)
     - met
     - extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 8 runs
   * - function_equal_level
     - >= 1
     - 1 (tt)
     - 1 (tt)
     - 1 (tt)
     - met
     - extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 4 runs
   * - equal_level_match
     - >= -0.2 and <= 0.2 dB
     - -0.04443 (tt)
     - -0.04443 (tt)
     - 0.1166 (ss_cold)
     - met
     - extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 4 runs
   * - function_mismatch_ss_hot
     - >= 1
     - 1 (ss_hot sample 1)
     - -
     - 1 (ss_hot sample 1)
     - met
     - extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 4 runs
   * - function_vddd_high
     - >= 1
     - 1 (tt vdd=1.08 vddd=1.32)
     - 1 (tt vdd=1.08 vddd=1.32)
     - 1 (tt vdd=1.08 vddd=1.32)
     - met
     - extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 1 run
   * - function_vdd_high
     - >= 1
     - 1 (tt vdd=1.32 vddd=1.08)
     - 1 (tt vdd=1.32 vddd=1.08)
     - 1 (tt vdd=1.32 vddd=1.08)
     - met
     - extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 1 run
   * - pad_settle
     - <= 12.5 ns
     - 4.416 (ff_cold)
     - 6.576 (tt)
     - 9.962 (ss_hot)
     - met
     - extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 4 runs
   * - core_current
     - <= 10 %
     - 2.7 (tt)
     - 2.7 (tt)
     - 4.592 (ss_cold)
     - met
     - extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 4 runs
   * - core_current_mismatch
     - <= 10 %
     - 0.3049 (tt sample 3)
     - -
     - 9.103 (tt sample 2)
     - met
     - extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 8 runs
   * - logic_drivers
     - <= 0
     - 0 (tt)
     - 0 (tt)
     - 0 (tt)
     - met
     - schematic
     - build/signoff/lna, 1 run
   * - comparator_dead_path
     - <= 0
     - 0 (tt)
     - 0 (tt)
     - 0 (tt)
     - met
     - schematic
     - build/signoff/lna, 4 runs
   * - comparator_small_step
     - >= 1
     - 1 (tt)
     - 1 (tt)
     - 1 (tt)
     - met
     - schematic
     - build/signoff/lna, 4 runs
   * - comparator_weak_step
     - <= 0
     - 0 (tt)
     - 0 (tt)
     - 0 (tt)
     - met
     - schematic
     - build/signoff/lna, 4 runs
   * - comparator_skew_mismatch
     - >= 0
     - 0.8461 (tt sample 1)
     - -
     - 1.581 (tt sample 4)
     - met
     - schematic
     - build/signoff/lna, 8 runs
   * - hold_droop
     - <= 0.5
     - 0.1706 (ff_cold temp=85)
     - 0.1706 (ff_cold temp=85)
     - 0.1706 (ff_cold temp=85)
     - met
     - schematic
     - build/signoff/lna, 1 run
   * - s22_high
     - <= -10 dB
     - -17.42 (tt)
     - -17.42 (tt)
     - -12.58 (ss_cold)
     - met
     - extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 4 runs
   * - s22_low
     - <= -7 dB
     - -11.79 (ss_cold)
     - -10.62 (tt)
     - -9.875 (ff_cold)
     - met
     - extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 4 runs
   * - headroom_mismatch
     - >= 150 mV
     - 162 (ss_cold sample 2)
     - -
     - 179.3 (ss_cold sample 5)
     - met
     - extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 8 runs
   * - nf_fast_hot
     - <= 5 dB
     - 3.818 (ff_cold temp=85 vdd=1.32)
     - -
     - 3.929 (ff_cold temp=85 vdd=1.08)
     - met
     - extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 2 runs
   * - model_gain_step
     - >= 6 dB
     - 6.985 (ss_hot)
     - 7.105 (tt)
     - 7.215 (ff_cold)
     - met
     - model fitted to the extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 4 runs
   * - model_s21_band
     - <= 1 dB
     - 0.1495 (ff_cold)
     - 0.2291 (tt)
     - 0.393 (ss_cold)
     - met
     - model fitted to the extracted cells (lna_core, lna_bias, lna_switch)
     - build/signoff/lna, 4 runs

.. end generated: characteristics

.. begin generated: power

The supply power is 8.915 mW at tt in the run above (power row). Over the crossings of
``doc/crossings.rst`` (runs at commit 8f17010ce1 (clean)), the highest is 10.16 mW, at ff_wcs_hot.

.. end generated: power

Figures in mV are hold_droop (differential droop over 1 us) and comparator_skew_mismatch
(threshold towards fail). The function rows are 1 when the self-test of a whole-macro transient
latches pass for a good part and fail for a sequence with no RF. function_window_low is 1 when a
third sequence in the same runs as function_mismatch_ff_hot, with the tone at -26 dBm, latches
pass. The function_equal_level row is 1 when a sequence with the tone raised in the low-gain phase
by the step that the detector reads at that corner latches fail, on the system_equal bench, and
equal_level_match holds VL - VH of that sequence within 0.2 dB. pad_settle is the time from the
strobe 5 edge to test_done at 90 % of vddd into a tester channel of 50 pF and 1 Mohm.
comparator_weak_step is 1 when held levels of a 2.6 dB step latch pass.

The model_s21 row compares the model with the transistors at 5.775 GHz in the high-gain state,
where the fit sets the model's transconductance. It shows that the fit took and is not an
independent check. model_s21_band compares the S21 magnitude over the whole band in both states.
model_gain_step holds the model's fitted gain step to the specification's limit for the gain step,
so that a slip in the gain switch reaches a row of the model through the fit (the planted fault
weak_gain_switch).

Gain states
-----------

Both gain states side by side. The band is 5.725 to 5.825 GHz, S21 is read at 5.775 GHz and NF is
referred to a source at 290 K.

.. begin generated: states

.. list-table:: sparam and noise benches, extracted cells (lna_core, lna_bias, lna_switch), run build/signoff/lna
   :header-rows: 1

   * - Figure
     - High gain, tt
     - High gain, four corners
     - Low gain, tt
     - Low gain, four corners
   * - S21 at 5.775 GHz (dB)
     - 16.67
     - 16.35 to 17.60
     - 9.58
     - 9.13 to 10.51
   * - S11, worst in band (dB)
     - -15.25
     - -18.83 to -12.36
     - -14.96
     - -17.84 to -12.15
   * - S22, worst in band (dB)
     - -17.42
     - -17.42 to -12.58
     - -10.62
     - -11.79 to -9.87
   * - NF, worst in band (dB)
     - 2.78
     - 2.36 to 3.37
     - 3.26
     - 2.82 to 3.89
   * - Gain step (dB)
     - 7.09
     - 6.97 to 7.22
     - -
     - -

.. end generated: states

.. figure:: img/sparam.png

   Differential S-parameters of the sparam bench in both gain states at tt. The shaded strip is the
   band.

.. figure:: img/noise.png

   Spot noise figure of the noise bench in both gain states at the four corners.

Linearity
---------

The specification holds IIP3 and the input P1dB on the model, because a two-tone sweep of the
transistors at every corner is too long for CI. The tones are at 5.75 and 5.8 GHz, on the 50 MHz
bins of a coherent record. At each corner the transistors' two-tone runs at a fixed step, after at
least 20 ns of settling, at two levels of their slope-3 window. The model's third-order term is
fitted over that window, and its current limit (i_limit) to a single-tone compression run of the
transistors. IIP3 is then read from the intercept of the model's fundamental and third-order lines.
An intercept is taken only where the third-order slope is 3 within 0.2 and the fifth-order products
and the free bins lie at least 20 dB under the IM3.

The transistors' intercept is the target of the fit, so the model's intercept agrees with it by
construction. The table shows both, and their difference, to show how closely the fit reached its
target, not as an independent check of the model. In the same way the model's P1dB restates the
transistors' compression that i_limit was fitted to. The sweep from about -45 to -25 dBm a tone at
the four corners, for the transistors and the model, is recorded in ``doc/linearity.rst`` by
``make linearity``.

.. begin generated: linearity

.. list-table:: model fitted to the extracted cells (lna_core, lna_bias, lna_switch), run build/signoff/lna
   :header-rows: 1

   * - High-gain state
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Model IIP3, five-level intercept (dBm)
     - -6.81
     - -7.74
     - -6.85
     - -6.70
   * - Transistors' IIP3, intercept at -35 and -30 dBm (dBm)
     - -6.93
     - -7.79
     - -6.95
     - -6.84
   * - Model less transistors (dB)
     - 0.13
     - 0.05
     - 0.10
     - 0.15
   * - Model input P1dB (dBm)
     - -17.18
     - -17.28
     - -16.96
     - -17.23

.. end generated: linearity

.. figure:: img/two_tone.png

   Two-tone output of the model in the high-gain state, with the slope-1 and slope-3 lines of the
   intercept fit and the transistors' intercept over -35 and -30 dBm per tone, which is the fit's
   target.

Detector and production test
----------------------------

Transfer
~~~~~~~~

The detector's followers run near weak inversion, so the level of det_out above its no-signal
value grows close to the square of the output amplitude. Every level is read against det_out's own
zero (V0), taken with the RF off, because the det_ref replica's offset is as large as the low-gain
level. The detector bench reads the levels at -25 dBm in both states on the whole macro. It takes
them on the hold node after 25 ns in each state, and finds the det_out level for each from a DC
sweep of the hold node, which is where the pad settles with the tester's 50 pF on it.

.. begin generated: detector

.. list-table:: detector bench, extracted cells (lna_core, lna_bias, lna_switch), run build/signoff/lna
   :header-rows: 1

   * - Detector bench at -25 dBm
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - High-gain level above zero (mV)
     - 17.56
     - 21.65
     - 16.51
     - 17.02
   * - Low-gain level above zero (mV)
     - 3.74
     - 4.57
     - 3.60
     - 3.52
   * - det_out zero less det_ref (mV)
     - 0.043
     - 0.046
     - 0.049
     - 0.037
   * - S21 step (dB)
     - 7.09
     - 7.09
     - 6.97
     - 7.22
   * - Step read from the levels (dB)
     - 6.71
     - 6.76
     - 6.61
     - 6.84
   * - Step error (dB)
     - 0.37
     - 0.33
     - 0.36
     - 0.38

.. end generated: detector

.. figure:: img/detector.png

   Detector level against input power. The lines are the model's fitted power law at the model's
   small-signal S21, which leaves out compression. The circles are the model's own transient at
   -25 dBm, and the crosses the detector bench on the transistors.

Self-test
~~~~~~~~~

The sequencer is held in IDLE while test_en is low or rst_n is low, so the tester starts a sequence
by raising test_en, or with a low pulse on rst_n while test_en is high. The sequencer then steps on
each rising strobe edge. The tester's tone is -25 dBm at 5.775 GHz, and a good part passes for any
tone level in the window given below.

.. list-table::
   :header-rows: 1

   * - Strobe
     - Phase
     - Gain
     - Holds
     - Tester
   * - reset
     - IDLE
     - gain_high
     - all three track the detector's hold node
     - RF off
   * - 1
     - ZERO
     - high
     - all track
     - RF off
   * - 2
     - HIGH
     - high
     - V0 held
     - turns the tone on
   * - 3
     - LOW
     - low
     - VH held
     - tone on
   * - 4
     - COMPARE
     - low
     - VL held and shared, the comparator fires half a period later
     - turns the tone off after this strobe
   * - 5
     - DONE
     - gain_high
     - all track
     - reads test_pass and test_done

The comparator is clocked on the falling strobe edge after strobe 4, and test_pass is latched on
strobe 5 while the comparator still holds its decision. The system benches drive the sequence as
below. A 40 ns period throughout was also run at tt and at ff, 85 C and 1.08 V, and the hold
bench runs the holds at 1 us. No other timing has been simulated on transistors. The comparator
takes up to 12.8 ns from cmp_clk to its decision at the slow corners, so strobe 5 must not follow
strobe 4 by 25 ns: at ss_cold cmp_q then rose 0.7 ns after strobe 5 had latched test_pass.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Tester timing
     - Value
   * - Strobe period, strobes 1 to 4
     - 25 ns, at most 1 us
   * - Strobe 4 to strobe 5
     - 40 ns, at most 1 us
   * - Strobe duty cycle and edges
     - 50 %, 100 ps from a 50-ohm driver
   * - rst_n low pulse before strobe 1
     - 10 ns, or 17.5 ns from 5 ns after the previous sequence's read, each ending 10 ns
       before strobe 1
   * - Tone on, after strobe 2
     - 2 ns
   * - Tone off, after strobe 4
     - 2 ns
   * - test_pass and test_done read, after strobe 5
     - half a period (12.5 ns), into a tester channel of 50 pF and 1 Mohm

The strobe period must be at most 1 us, because the held levels droop during the sequence (the
hold_droop row). Slow DC readings of det_out must therefore be taken outside the sequence, with
test_en low. Each read pin is driven by a pad driver sized for a tester channel of 50 pF and 1 Mohm,
and test_done reaches 90 % of vddd within the 12.5 ns before the read at every corner (pad_settle).

The comparator decides pass when (VH + V0)/2 is above VL, which under the detector's square law is
a gain step above about 3.5 dB. It is skewed towards fail, so equal levels, as a dead signal path
gives, latch fail. The skew is a fixed voltage (0.85 to 1.62 mV over the comparator
bench's corners and mismatch samples in the run above), while the held difference of a good part grows with the tone's power, so the pass line
holds only above a least tone level. The held difference is least at ff, 85 C and 1.08 V.

.. list-table::
   :header-rows: 1
   :widths: 45 20 35

   * - Tone level
     - Good part
     - Run
   * - -26 dBm, the window's low edge
     - passes
     - function_window_low, ff at 85 C and 1.08 V, 8 mismatch samples, in the whole run above
   * - -28.5 dBm
     - passes (held difference 1.90 mV)
     - system bench, nominal part at ff, 85 C and 1.08 V, commit 92b45f5
   * - -29.5 dBm
     - fails (1.42 mV)
     - the same run
   * - -15 dBm, the window's high edge
     - passes (24.8 mV)
     - system bench, nominal part at ss_cold, commit 92b45f5

The window is therefore -26 to -15 dBm. At -29.5 dBm the nominal part at ff, 85 C and 1.08 V
already fails, and a part at the largest skew of the samples stops passing near -28.2 dBm. No tone
above -15 dBm was run: at -10 dBm the transient stopped at the tone's start with a time step too
small in the bondwire model, so the part's behaviour there is not known.

The pass bit checks the gain switch and the signal chain. It does not see a dead half of the core,
which lowers S21 by about 6 dB but keeps the step. The tester therefore screens the absolute
high-gain level from det_out against V0, with test_en low, gain_high at 1 and the tone on. A dead
half lowers that level to about a quarter. The project sets no limit for this screen, so the
detector bench's high-gain levels in the table above are the reference for one. The same readings in
the low-gain state give the step itself, 10 log10((VH - V0)/(VL - V0)), which the detector_step row
holds within 1.5 dB of the S21 step.

Behavioural model
-----------------

The Verilog-A model ``model/itabi_lna.va`` (module itabi_lna) is compiled by OpenVAF with
``make model`` into ``build/itabi_lna.osdi``. Its parameters are fitted by the model bench
(``benches/model_bench.py``) from transistor runs of the macro at the same corner, with the drawn
cells extracted. The bench writes the fitted card to ``RUN/spec/model/CORNER/model_params.spice``
and the same values to ``model_parameters.txt`` beside it. The cards of the run named in this
datasheet are committed as ``model/cards/itabi_lna_CORNER.spice`` (model names itabi_lna_tt and so on),
written by ``make plots``, whose first line names the run.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Pin
     - Function
   * - rf_inp, rf_inn
     - differential input
   * - rf_outp, rf_outn
     - differential output
   * - gain_high
     - gain state, switching about vddd/2
   * - det_out
     - detector level, det_zero plus the level, through r_det
   * - vdd, vddd, vss
     - supplies and ground. vdd draws i_supply, and vddd sets the gain_high threshold

The model has no det_ref, iref or self-test pins. It is a model of the amplifier and its detector,
for system simulation of a receiver in which the macro runs in normal operation.

The model is loaded into ngspice with ``osdi build/itabi_lna.osdi`` in ``.spiceinit`` (as signoff
does), or with ``pre_osdi build/itabi_lna.osdi`` in a ``.control`` section. An instance takes the
fitted card of its corner::

   .include build/signoff/lna/spec/model/tt/model_params.spice
   ndut rf_inp rf_inn rf_outp rf_outn gain_high det_out vdd vddd vss itabi_lna_fit

The model holds:

- A series R, L and parallel tank in front of the input capacitance, whose voltage drives the
  transconductance, fitted to the transistors' differential input reflection from 5.0 to 6.6 GHz.
- One transconductance and one output network (shunt G and C with a series R, L, C branch) for each
  gain state. The output network is fitted to the output reflection, and the transconductance so
  that the model's S21 at 5.775 GHz equals the transistors' in that state.
- A third-order term on the gate voltage (k3) and a tanh limit of the output current (i_limit).
  The third-order term is fitted to the transistors' IM3 over their slope-3 window, and i_limit to
  their compression.
- A white noise source in series with the input, fitted to the high-gain input noise at 5.775 GHz.
  ngspice 45 reads no noise from the model's output source, so the low-gain NF is not fitted.
- A detector that averages the square of the differential output over square_tau, gives det_gain
  times the amplitude to the power det_power, and settles with det_tau. The law is fitted over
  three or more output amplitudes from a run of the detector path alone, and the model bench
  prints its residual.

Note that the model is fitted in band. It does not model the common mode or the response far from
5.775 GHz, so out-of-band stability is judged on the transistors alone (the stability row).

Model against transistors, at each corner where the model bench ran. Most of these figures are the
fit's own targets, so their agreement shows that the fit took and does not check the model:

- S21 in the high-gain state, and the gain step, because both transconductances are set from S21 at
  5.775 GHz.
- The high-gain NF, because the input noise source is set from it.
- The detector step, because the detector law is fitted to the detector path's levels.

The low-gain NF is not fitted, so it is the one comparison in this table that the fit does not set.
The model_s21_band row in the electrical characteristics compares S21 over the whole band in both
states rather than at the frequency of the fit alone.

.. begin generated: agreement

.. list-table:: model fitted to the extracted cells (lna_core, lna_bias, lna_switch), run build/signoff/lna
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - S21 high gain, model (dB)
     - 16.65
     - 17.56
     - 16.58
     - 16.35
   * - S21 high gain, transistors (dB)
     - 16.67
     - 17.60
     - 16.63
     - 16.35
   * - Gain step, model (dB)
     - 7.11
     - 7.11
     - 6.99
     - 7.21
   * - Gain step, transistors (dB)
     - 7.09
     - 7.09
     - 6.97
     - 7.22
   * - NF high gain, model (dB)
     - 2.76
     - 2.45
     - 3.33
     - 2.35
   * - NF high gain, transistors (dB)
     - 2.78
     - 2.48
     - 3.37
     - 2.36
   * - NF low gain, model (dB)
     - 2.98
     - 2.62
     - 3.57
     - 2.57
   * - NF low gain, transistors (dB)
     - 3.26
     - 2.85
     - 3.89
     - 2.82
   * - Detector step, model (dB)
     - 6.50
     - 6.31
     - 6.48
     - 6.62
   * - Detector step, transistors (dB)
     - 6.71
     - 6.77
     - 6.61
     - 6.88

.. end generated: agreement

Model parameters per corner:

.. begin generated: parameters

.. list-table:: model fitted to the extracted cells (lna_core, lna_bias, lna_switch), run build/signoff/lna
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - ``r_in`` (ohm)
     - 40.73
     - 46.01
     - 43.51
     - 38.6
   * - ``l_in`` (nH)
     - 5.509
     - 5.315
     - 5.42
     - 5.566
   * - ``c_in`` (fF)
     - 100.1
     - 107
     - 105.2
     - 95.28
   * - ``g_tank`` (mS)
     - 18.58
     - 26.16
     - 27.44
     - 13.79
   * - ``c_tank`` (pF)
     - 2.476
     - 3.905
     - 4.083
     - 1.735
   * - ``l_tank`` (nH)
     - 0.294
     - 0.1929
     - 0.1818
     - 0.4111
   * - ``gm_high`` (mS)
     - 43.86
     - 48.42
     - 41.99
     - 42.94
   * - ``gm_low`` (mS)
     - 20.09
     - 22.57
     - 19.69
     - 19.96
   * - ``k3`` (1/V^2)
     - 6.917
     - 5.003
     - 5.857
     - 7.551
   * - ``i_limit`` (mA)
     - 7.748
     - 8.837
     - 7.834
     - 7.367
   * - ``g_out_high`` (mS)
     - 1.209
     - 0.2153
     - 0.2355
     - 2.182
   * - ``c_out_high`` (fF)
     - 135.1
     - 140.6
     - 141.1
     - 130.3
   * - ``r_branch_high`` (ohm)
     - 62.68
     - 48.65
     - 50.93
     - 77.73
   * - ``l_branch_high`` (nH)
     - 8.803
     - 7.365
     - 7.398
     - 11.83
   * - ``c_branch_high`` (fF)
     - 111.4
     - 137.5
     - 136.3
     - 79.66
   * - ``g_out_low`` (mS)
     - 4.311
     - 3.704
     - 3.774
     - 5.407
   * - ``c_out_low`` (fF)
     - 139.7
     - 131.4
     - 128.8
     - 147.2
   * - ``r_branch_low`` (ohm)
     - 189
     - 166.7
     - 178.1
     - 233.2
   * - ``l_branch_low`` (nH)
     - 8.991
     - 8.29
     - 9.004
     - 12.58
   * - ``c_branch_low`` (fF)
     - 133.7
     - 141.3
     - 125.1
     - 89.05
   * - ``noise_in`` (nV/sqrt(Hz))
     - 1.32
     - 1.221
     - 1.51
     - 1.183
   * - ``i_supply`` (mA)
     - 7.429
     - 7.24
     - 7.368
     - 7.451
   * - ``det_zero`` (mV)
     - 743.6
     - 869.8
     - 745.3
     - 730.9
   * - ``det_gain`` (V at 1 V)
     - 0.478
     - 0.4189
     - 0.4691
     - 0.5018
   * - ``det_power``
     - 1.85
     - 1.781
     - 1.862
     - 1.86
   * - ``det_tau`` (ns)
     - 4.075
     - 2.814
     - 4.523
     - 3.606
   * - ``square_tau`` (ns)
     - 1
     - 1
     - 1
     - 1
   * - ``r_det`` (ohm)
     - 1
     - 1
     - 1
     - 1

.. end generated: parameters

Layout
------

The core, bias and switch are drawn by one KLayout script each (``layout/``), which places the
kit's PCells and draws the wiring. The inductors, the detector, the holds, the comparator and the
logic are not drawn. The core's two halves mirror each other about one axis, with 29 two-finger
instances of M1 and of M2 in a row each, inside a strapped ring of substrate ties with a bar between
the rows, and vss on Metal1 to Metal5 out to a pin at each outer edge, where Ls returns. The bias
replica is drawn as the core is (two-finger instances at the core's pitch, with dummies), on top of
its own copies of the Ls and L1 resistance with a Kelvin return of rls to vss, and its PMOS copies,
mirrors and OTA input pair are common-centroid. The switch keeps its PMOS and both rppd arms
symmetric between the two drains. The sizes below are
measured on the GDS that the run extracted.

.. begin generated: layout

.. list-table:: extracted GDS of run build/signoff/lna
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
   * - lna_core
     - 160.8 x 84.0
     - 13511
   * - lna_bias
     - 125.5 x 110.0
     - 13814
   * - lna_switch
     - 48.0 x 49.0
     - 2352

.. end generated: layout

The pins of each drawn cell are below, from the GDS that ``make layout`` draws. Positions are the
centres of the pin boxes in the cell's own coordinates.

.. begin generated: pins

.. list-table:: pins of the GDS in build/gds
   :header-rows: 1

   * - Cell
     - Pin
     - Layer
     - Centre x, y (um)
     - Pin box (um)
   * - lna_core
     - c2n
     - TopMetal2
     - 37.00, 1.00
     - 4.00 x 2.00
   * - lna_core
     - c2p
     - TopMetal2
     - -37.00, 1.00
     - 4.00 x 2.00
   * - lna_core
     - cinn
     - TopMetal2
     - 79.42, 23.00
     - 2.00 x 2.00
   * - lna_core
     - cinp
     - TopMetal2
     - -79.42, 23.00
     - 2.00 x 2.00
   * - lna_core
     - d1n
     - TopMetal2
     - 79.42, 34.50
     - 2.00 x 2.00
   * - lna_core
     - d1p
     - TopMetal2
     - -79.42, 34.50
     - 2.00 x 2.00
   * - lna_core
     - d2n
     - TopMetal2
     - 79.42, 46.50
     - 2.00 x 2.00
   * - lna_core
     - d2p
     - TopMetal2
     - -79.42, 46.50
     - 2.00 x 2.00
   * - lna_core
     - g1n
     - TopMetal2
     - 79.42, 30.00
     - 2.00 x 2.00
   * - lna_core
     - g1p
     - TopMetal2
     - -79.42, 30.00
     - 2.00 x 2.00
   * - lna_core
     - g2n
     - TopMetal2
     - 79.42, 50.50
     - 2.00 x 2.00
   * - lna_core
     - g2p
     - TopMetal2
     - -79.42, 50.50
     - 2.00 x 2.00
   * - lna_core
     - inn
     - TopMetal2
     - 59.72, 1.00
     - 4.00 x 2.00
   * - lna_core
     - inp
     - TopMetal2
     - -59.72, 1.00
     - 4.00 x 2.00
   * - lna_core
     - outn
     - TopMetal2
     - 60.00, 83.00
     - 4.00 x 2.00
   * - lna_core
     - outp
     - TopMetal2
     - -60.00, 83.00
     - 4.00 x 2.00
   * - lna_core
     - s1n
     - TopMetal2
     - 79.42, 38.50
     - 2.00 x 2.00
   * - lna_core
     - s1p
     - TopMetal2
     - -79.42, 38.50
     - 2.00 x 2.00
   * - lna_core
     - src2n
     - TopMetal2
     - 79.42, 42.50
     - 2.00 x 2.00
   * - lna_core
     - src2p
     - TopMetal2
     - -79.42, 42.50
     - 2.00 x 2.00
   * - lna_core
     - vg1
     - Metal2
     - 0.00, 1.00
     - 2.00 x 2.00
   * - lna_core
     - vg2
     - Metal2
     - 0.00, 82.75
     - 2.00 x 2.50
   * - lna_core
     - vss
     - Metal5
     - -79.42, 39.40
     - 2.00 x 18.80
   * - lna_core
     - vss
     - Metal5
     - 79.42, 39.40
     - 2.00 x 18.80
   * - lna_core
     - vss
     - Metal1
     - 0.00, 0.50
     - 1.00 x 1.00
   * - lna_bias
     - iref
     - Metal4
     - -1.00, 44.00
     - 1.00 x 0.26
   * - lna_bias
     - rd
     - Metal4
     - -1.00, 52.00
     - 1.00 x 1.00
   * - lna_bias
     - rd_sense
     - Metal4
     - -1.00, 58.00
     - 1.00 x 0.26
   * - lna_bias
     - vdd
     - Metal4
     - -1.00, 20.00
     - 1.00 x 2.00
   * - lna_bias
     - vg1
     - Metal4
     - 123.55, 103.00
     - 1.00 x 0.26
   * - lna_bias
     - vg2
     - Metal4
     - 123.55, 64.00
     - 1.00 x 0.26
   * - lna_bias
     - vss
     - Metal2
     - -1.00, -1.91
     - 1.00 x 3.05
   * - lna_switch
     - d2n
     - Metal2
     - 23.50, 14.20
     - 1.00 x 1.60
   * - lna_switch
     - d2p
     - Metal2
     - -23.50, 14.20
     - 1.00 x 1.60
   * - lna_switch
     - gain_hi
     - Metal3
     - -5.70, 0.25
     - 0.40 x 0.50
   * - lna_switch
     - outn
     - Metal5
     - 23.50, 34.40
     - 1.00 x 4.00
   * - lna_switch
     - outp
     - Metal5
     - -23.50, 34.40
     - 1.00 x 4.00
   * - lna_switch
     - vdd
     - Metal3
     - 10.90, 0.25
     - 0.60 x 0.50
   * - lna_switch
     - vddd
     - Metal3
     - -6.50, 0.25
     - 0.40 x 0.50
   * - lna_switch
     - vss
     - Metal1
     - 4.50, 0.55
     - 1.00 x 1.10

.. end generated: pins

Each cell has its own signoff configuration (``signoff/lna_core.toml``, ``lna_bias.toml``,
``lna_switch.toml``) with the kit's DRC deck, LVS against its schematic and one locked row on that
cell alone. DRC runs without the antenna and density rules. ``layout/rules.py`` measures the kit's
LU.b rule and the wide-metal spacing rules on the three GDS files. The macro's benches extract the
three cells with capacitance only. The bias's own configuration extracts it with its wiring
resistance as well, and holds its core current there (core_current, at most 10 %).

.. figure:: img/layout_lna_core.png

   lna_core, both halves of the amplifier.

.. figure:: img/layout_lna_bias.png

   lna_bias, the replica-mirror bias with its OTA.

.. figure:: img/layout_lna_switch.png

   lna_switch, the gain-switch shunt, the output re-match and the output resistors.
