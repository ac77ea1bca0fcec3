Design review
=============

The plan was reviewed before design work by reading and hand calculation, with no simulation.
A second reading of the plan and the specification later raised five more cases, which we then
checked by the shortest simulation that shows each. This table keeps every finding that held,
the fix, and the test or run in this project that covers it now.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A fixed detector threshold fails a good part at ss_hot (8.2 mV of level difference against an
       8.9 mV threshold) and passes a 2 to 3 dB step at tt, because the level grows with the square
       of the amplitude.
     - Blocks function at ss_hot
     - Ratiometric decision, (VH + V0)/2 against VL from matched held capacitors with a 2:1 ratio
       of unit capacitors, so the pass line sits near a 3.5 dB step at every corner.
     - system bench at every corner and over mismatch (function, function_mismatch); the planted
       fault weak_gain_switch (step near 2 dB) fails gain_step in CI, and one system run with it
       on the extracted cells at tt read function_typical 0
   * - R2
     - The det_ref replica's offset (sigma near 4 mV) is as large as the low-gain level, so a
       step read against det_ref can be 1.6 dB off.
     - Blocks detector_step_mismatch
     - Every level is read against det_out's own zero, taken with the RF off in the same run.
       det_ref is a monitor only.
     - detector bench at every corner and over 8 mismatch samples; it prints the step against
       det_ref for the record
   * - R3
     - An OTA target at the core M2 drain level starves the PMOS copy, and a fixed 0.7 V target
       puts M2r in triode at ff_cold.
     - Blocks every RF row
     - One target that keeps the PMOS copy saturated. The tap is now a constant 0.22 V below vdd
       rather than 0.72 vdd, because at 0.72 vdd the bias bench found M2r near triode at
       ff_cold and the core current 11 % high.
     - bias bench at every corner (core_current, bias_stability) and over 8 mismatch samples
       (core_current_mismatch); start-up from a vdd ramp with VG1 at 0
   * - R4
     - L1's DC drop and M2's slow-cold Vgs leave M1 between -63 and +73 mV of headroom at ss_cold.
     - Blocks headroom at ss_cold
     - VG2 is vdd through Rb2, L1's series R is at most 17 ohm, and the replica carries the scaled
       resistance of L1 and Ls. The first cut still read 90 mV at W1 = 150.8 um, so W1 is now
       232 um.
     - headroom bench at ss_cold, reading Vds less Vdsat at each device's own nodes
   * - R5
     - Gain falls about 3.4 dB from tt to ss_hot at constant iref, which with the extraction
       allowance lands near 9.9 dB.
     - Blocks s21_high at ss_hot
     - Gain targets carry the spread. In the first cut the lowest schematic S21 is at ff_cold,
       not ss_hot, because the wcs resistors raise the gain at the slow corners.
     - s21_high at every corner, with the core, bias and switch extracted (the lowest S21 is now at
       ff_cold on the extracted cells too)
   * - R6
     - A bare hold capacitor against the live detector node turns 60 to 260 fC of comparator
       kickback into 25 to 80 mV of error.
     - Can flip the pass bit
     - Both comparator inputs come from matched held capacitors behind identical switches, so
       kickback is common-mode.
     - comparator bench, which finds the input-referred threshold with kickback (own rows
       comparator_dead_path, comparator_small_step and comparator_skew_mismatch), and the system
       bench's no-RF sequence at every corner
   * - R7
     - One dead half lowers S21 by 6 dB but keeps the step, so the pass bit stays 1.
     - Lowers test coverage
     - None on chip. The tester screens the absolute high-gain level from det_out against V0.
     - the planted fault open_ls must fail s21_high; the detector bench prints high_level_mv
   * - R8
     - A whole-macro transient that carries the carrier through bias start-up breaks the
       30-minute CI aim.
     - Can time out CI
     - Benches start from the operating point, the carrier is gated after the bias settles,
       strobes are 40 ns apart, and faults aim at short benches.
     - wall time and accepted points of each bench at tt in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A replica of one 1/58 unit sets the core current with a sigma near 7 %, and no row runs
       the bias over mismatch.
     - Can miss s21_high and headroom
     - The replica is three two-finger instances each of M1 and M2, drawn as the core's are, fed by
       seven PMOS copies of the 50 uA diode, and the mirror errors were removed at their cause (see
       the design notes).
     - own rows core_current (every corner, at most 4.59 % at ss_cold) and core_current_mismatch (8 samples
       at tt, at most 9.10 %, sample 2)
   * - C2
     - S21, NF and S11 are held on schematics, so layout parasitics could cost more than the
       1 dB allowance unseen.
     - Can pass a part below 10 dB
     - The core, bias and switch are drawn and extracted, and every bench of the macro runs on
       the extracted cells under the same rows.
     - every row of ``signoff/lna.toml`` in CI, on the extracted cells; each cell's own
       configuration with DRC, LVS and one row on that cell
   * - C3
     - Held levels droop through switch leakage at a real tester's strobe spacing, and V0 is held
       longest.
     - Can flip the pass bit
     - The maximum strobe period is 1 us, and slow DC readings are taken outside the sequence
       with test_en low. The held levels leak about 50 pA at ff and 85 C, mostly into the
       comparator's input gates.
     - own row hold_droop at ff_cold with the temperature at 85 C (hold bench, with the
       detector's output impedance and the tester's capacitance on det_out)
   * - C4
     - A dead path gives V0 = VH = VL, and the comparator's offset then decides, so about half
       such parts latch pass. No row asks for a fail.
     - Lowers test coverage
     - The comparator is skewed towards fail, and selftest_pass is 1 only if the good sequence
       passes and the no-RF sequence latches fail. equal_level_fail is 1 only if the equal-level
       sequence latches fail.
     - system bench at every corner and over mismatch, whose no-RF sequence must latch fail, and
       own row function_equal_level (system_equal bench at every corner)
   * - C5
     - At ss_hot the comparator's offset is as large as the decision voltage, and the mismatch
       samples run only at tt.
     - Can fail good parts
     - A PMOS input pair of 256 um2 a side with a preamplifier ahead of the latch. The decision
       voltage at the comparator input in the system bench is 3.7 to 7.4 mV over the corners and
       the mismatch samples of the whole CI run of 52f4275, against a skew of 0.85 to 1.62 mV over the
       comparator bench's samples.
     - own rows function_mismatch_ss_hot (4 samples at ss_hot) and comparator_skew_mismatch
       (8 samples at tt, the skew must stay towards fail)

Review of the first cut
-----------------------

The landed first cut was reviewed by running its benches at the corners and at the crossings of the
specified ranges, and by hand calculation for F9. The figures of the failing cases come from those
runs, on the schematic. The figures of the fixes come from the whole ``.ci/run`` of 52f4275, on the
extracted cells, except where a fix names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Low-gain NF 5.6 to 5.7 dB at ff and 85 C (1.08 and 1.32 V) and 5.2 dB at ss and 85 C with
       bcs passives, where the low-gain S21 fell to about 4 dB.
     - Blocks nf at a crossing
     - The core on the RF model with more first-stage gain and current; the step at ff and 85 C fell
       from 9.5 to 7.8 dB. NF there is now 3.93 dB at 1.08 V and 3.82 dB at 1.32 V.
     - own row nf_fast_hot (ff_cold at 85 C, 1.08 and 1.32 V); the ss, bcs, 85 C case in
       doc/crossings.rst
   * - F2
     - With vdd at 1.08 V and vddd at 1.32 V the system transient never started, and no crossing
       from vddd to vdd was level-shifted.
     - Blocks function with the supplies apart
     - A shifter on vdd in the gain-switch driver, logic_level_shift on cmp_clk and cmp_q, the
       comparator clock driver on vdd, and a defined operating point (F3).
     - own rows function_vddd_high and function_vdd_high; every bench at both splits in
       doc/crossings.rst
   * - F3
     - sparam, noise and headroom reached their operating point only through the transient fallback
       at ss_cold, system at tt, and power failed at ss with bcs passives at -20 C.
     - AC, S-parameter and noise runs linearised at an unchecked state
     - Holds asserted high by the sequencer, so outputs still low before d_cosim's first event leave
       them tracking; a start-up branch in the bias; the comparator's output latch cleared by
       clock_b while cmp_clk is low.
     - ngspice's log of every bench at the four corners and the crossings (doc/crossings.rst,
       operating point column); the bias bench prints startup_us, and core_current holds at every
       corner after a start from VG1 at 0
   * - F4
     - Differential S22 -2.3 to -4.3 dB in the high-gain state.
     - Loses power gain
     - L3 1.45 nH and C_out 0.44 pF for the high-gain state. For the low-gain state, whose shunt
       leaves the drain below 50 ohm, a PMOS-switched 0.6 pF beside each C_out re-matches the
       output, with 67 ohm arms. S22 is now -12.6 to -17.4 dB (high) and -9.9 to -11.8 dB (low).
     - own rows s22_high and s22_low
   * - F5
     - At ff and 85 C the good part's held difference was 2.5 mV against a 1.9 mV fail skew, and no
       mismatch row ran there.
     - Can fail good parts
     - Detector levels raised 14 % by 0.29 pF coupling capacitors, and the skew set near the middle
       of the held difference at ff, 85 C, 1.08 V (a skew of 0.85 to 1.62 mV against 3.84 to 4.08 mV at -25 dBm).
     - own row function_mismatch_ff_hot (8 samples at ff_cold with 85 C and 1.08 V), with
       comparator_dead_path and comparator_skew_mismatch
   * - F6
     - M1 and M2 on the plain MOS model. In RF mode the first cut reads 11.07 dB of S21 and 4.52 and
       5.94 dB of NF at tt.
     - Blocks nf, and s21_high after extraction
     - 29 two-finger RF-mode instances a device, M2 gate resistors and L1 shunt resistors removed,
       17 % more current, matched output.
     - s21_high, nf, s11, gain_step and stability at every corner; the noise budget in the design
       notes
   * - F7
     - det_out was both the hold node and a test pad. With 30 pF of tester the step error was
       2.86 dB at tt and 3.01 dB at ff_cold, and the benches loaded the pad with 1 pF.
     - Blocks detector_step
     - A PMOS super source follower drives each pad from the internal hold node, and every bench
       loads det_out and det_ref with 50 pF and 1 Mohm (tester_dc).
     - detector_step at every corner and detector_step_mismatch, read on the pads
   * - F8
     - Headroom at ss_cold over 8 mismatch samples 151 to 174 mV, so about one part in fourteen
       falls under 150 mV.
     - Can fail headroom
     - The inductors' DC resistance of their own (F9) gives M1 the voltage that L1 and Ls dropped.
     - own row headroom_mismatch (8 samples at ss_cold, margin against the largest Vdsat of 58
       probe fingers for each device, each with its own mismatch draw)
   * - F9
     - ind_q10's DC resistance was its RF loss, so the replica copied 67 and 64 ohm where a spiral
       has a few ohms, and silicon would run about 17 % more current.
     - Core current off in silicon
     - ind_q10 has a DC resistance of its own (0.72 ohm/nH) beside an RF loss branch for Q = 10, and
       the replica copies the DC value.
     - core_current and core_current_mismatch; the bias bench prints the core current with the DC
       estimate halved and doubled

Review of the drawn cells
-------------------------

The drawn core, bias and switch were reviewed by running the sparam bench with all three cells
extracted (capacitance only, with the lumped inductors around them) at the four corners, with
``signoff sim signoff/lna.toml sparam --corner CORNER``, and by reading the extracted core's coupling
capacitances in its netlist.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The first core drawing put the d1 strap over the whole finger area, with 48.5 fF from d1 to
       s1; differential mu fell to 0.992 near 16 GHz at ss_cold.
     - Unstable out of band
     - The d1 strap covers only the middle of the fingers and is narrower (33 fF).
     - stability at every corner, with the core extracted
   * - L2
     - With the three cells extracted the core has about 3 dB more gain than its schematic, and the
       high-gain S22 reached only -7.96 dB at ss_cold and -8.76 dB at ss_hot; mu fell to 1.0007 at
       ff_cold.
     - Blocks s22_high; stability with no margin
     - A 742-ohm rppd from each d2 to vdd in the switch cell. s22_high is now -12.6 dB at its
       worst corner (ss_cold) and mu 1.016 at every corner, at a cost of about 0.3 dB of gain step.
     - own rows s22_high and s22_low and the rows stability and gain_step, at every corner on the
       extracted cells

Model, sequencer bench and flow
-------------------------------

The model and its fit were reviewed by running the model bench at tt (``signoff sim
signoff/lna.toml model --corner tt``) with the core, bias and switch extracted, and by the
linearity sweep of ``make linearity`` at the four corners (``doc/linearity.rst``). The sequencer's
flow was reviewed by running ``make flow`` and reading its reports.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A cubic transconductance alone peaks and falls at large drive, so the model's sweep lost its
       slopes of 1 and 3 and P1dB could not be read.
     - Blocks iip3 and p1db
     - The output current passes through a soft limit, and the fit splits the third-order term
       between k3 and the limit (design notes, "Model: the third-order term folds back").
     - iip3 and p1db at every corner in CI
   * - M2
     - ngspice's .noise reads no noise from the model's output source, so a fit that shared the NF
       between input and output sources missed the transistors' NF.
     - Model NF wrong
     - The whole high-gain NF is put on the input source from two calibration runs; the low-gain
       NF is printed for the record only.
     - the model bench prints the model's and the transistors' NF side by side at every corner
   * - M3
     - The flow's own ``make lvs`` fails as installed, and the platform's KLayout deck reports
       layer-density rules that only a chip's fill can meet.
     - No LVS of the sequencer
     - LVS is not run, and said so; density errors are counted apart from violations.
     - flow bench (flow_violations, flow_setup_slack, flow_hold_slack)
   * - M4
     - The transistors' IM3 has slopes of 2.0 and 2.65 between -40 and -30 dBm per tone, and none
       of seventeen slips tried for the model fault moved the model's IIP3 below -14 dBm.
     - Model fault not built
     - Open at the time, with model_fault on ``signoff/pending``. The slopes came from a floor of
       the transient (K1), and the model fault is settled without a third circuit fault (K6).
     - ``make linearity`` record; K1 and K6 below

Review of the model bench and its records
-----------------------------------------

The signed-off macro was reviewed by reading the model, its bench and its records, and by running
the model bench's two-tone deck of the transistors at tt on the extracted cells: with its own
settings, with the step held at tmax, and at a fixed trapezoidal step with longer settling. The
figures of the failing cases come from those runs, at -30 dBm per tone unless a level is given.
The whole CI run of 659a3ed, with the fixes in place on the extracted cells, read the figures
below. All are from the model bench or the model_linear bench at the four corners, except the
fault's, which signoff's faults check read on a patched copy.

- iip3 -7.80 to -6.75 dBm, with the transistors' IM3 slope over -35 and -30 dBm at 2.99 to 3.03,
  and the seventh- and ninth-order bins 41.8 to 43.2 dB under the IM3 (K1, K2).
- The model's intercept 0.05 to 0.15 dB above the transistors' (K3).
- The compression fit's residual 0.02 to 0.34 dB and the detector law's 0.13 to 0.60 dB, both
  largest at ss_cold, and p1db -17.34 to -17.03 dBm (K4).
- model_s21_band 0.16 to 0.38 dB (K5).
- model_gain_step 6.99 to 7.22 dB, and 1.95 to 2.48 dB with weak_gain_switch (K6).

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - With the deck's adaptive Gear step (reltol 1e-4, 5 ns of settling) every bin from 5.60 to
       5.95 GHz sits on a floor near -50 dBc, and the IM3 only 11 dB above it. Step control follows
       the 50 MHz beat and modulates the gain at the IM3 offset. With the step held at tmax the
       floor falls by more than 30 dB and the single-level IIP3 reads -5.65 dBm instead of
       -10.47 dBm (Gear at about 18 points a period, which damps the tones by 1.9 dB). A fixed
       4.88 ps trapezoidal step with 45 ns of settling reads IM3 slopes of 2.98 and 3.00 from -40
       to -30 dBm and an intercept of -7.14 to -7.20 dBm.
     - iip3 judges the transient, not the circuit
     - A fixed step that error control never cuts, with tstep equal to tmax so that the record
       holds exactly its N + 1 points. At least 20 ns of settling past the 21 kohm gate feeds
       before the record. One run with the step halved and one at reltol 1e-5 must each move the
       IM3 by less than 0.5 dB.
     - iip3 at every corner, from two levels of the transistors' slope-3 window at a fixed
       9.77 ps step after 20 ns of settling; the checks made once at tt on the extracted cells and
       recorded in doc/design_notes.rst (halving the step moved the IM3 by 0.39 and 0.42 dB at -35
       and -30 dBm, reltol 1e-5 by under 0.01 dB, 40 ns of settling by 0.03 dB)
   * - K2
     - The bin check compares the free neighbouring bins with the tone at 30 dB, while the IM3
       lies 39 to 52 dB under the tone, so a record whose floor sits 11 dB under the IM3 passes.
     - Lets an unsound record through
     - The free bins and the fifth-order products must lie at least 20 dB under the IM3, and an
       intercept is taken only where the IM3 slope is 3 within 0.2.
     - tests/test_spectrum.py, including a slowly drifting tone that must fail; iip3 at every
       corner
   * - K3
     - The third-order term is scaled until the model's single-level IIP3 equals the transistors'
       reading at -30 dBm, so the model's intercept restates one transistor reading (-10.49
       against -10.47 dBm at tt), and the datasheet showed that reading as the check.
     - iip3 restates one reading
     - The third-order term is fitted over the transistors' slope-3 window. The bench prints the
       transistors' intercept beside the model's, and their difference, and the datasheet names
       the transistors' intercept as the fit's target.
     - iip3 at every corner; the two intercepts in the datasheet's linearity table and in
       doc/linearity.rst (``make linearity`` at the four corners)
   * - K4
     - The third-order term is split 50/50 between k3 and i_limit by a typed choice, so the model's
       compression, and the p1db row with it, is that choice. At -20 dBm per tone the transistors
       compress by 1.4 dB and the model by 2.0 dB. The detector law is fitted through two levels,
       and square_tau and r_det are typed.
     - p1db set by a typed value
     - i_limit is fitted to a compression run of the transistors (the gain at two or three single-tone
       levels up to about -15 dBm). The detector law is fitted over three or more levels and
       its residual printed. square_tau and r_det stay fixed, with the reason why they cannot
       move a figure written beside them in the model bench.
     - p1db at every corner; the model bench's compression fit and detector residual, printed at
       every corner
   * - K5
     - Each state's gm is set from the S21 magnitude at 5.775 GHz, and s21_error_db compares the
       S21 magnitude at 5.775 GHz, so model_s21 can fail only through the fixture.
     - model_s21 cannot catch a poor fit
     - model_s21 keeps its figure, which the specification's row defines at 5.775 GHz in the
       high-gain state. An own row compares the model with the transistors over the band.
     - own row model_s21_band: the worst difference of the S21 magnitude over 5.725 to 5.825 GHz
       in both gain states, at most 1 dB, at every corner
   * - K6
     - No planted fault moves a figure of the model, and model_fault stood on ``signoff/pending``
       as a third circuit fault. The seventeen slips tried for it were read through the floor of
       K1, and two of them only made the bench's own fit refuse, which moves no figure.
     - Model fault not built
     - The specification's two circuit faults are open_ls and weak_gain_switch. The model's
       fitted gain step gets its own row on a short command bench (the transistors'
       S-parameters, the linear fit and the model's S-parameter run), and weak_gain_switch a
       second ``[[fault]]`` entry on that row. model_fault is off ``signoff/pending`` (design
       notes, "Model fault: the second circuit fault, and seventeen slips read through a floor").
     - own row model_gain_step (the model's fitted step, at least 6 dB at every corner); faults
       check, weak_gain_switch on gain_step and on model_gain_step

Review of the drawn macro at the tester
---------------------------------------

The signed-off macro was reviewed by measuring the three GDS of a clean-clone CI run, by reading
the undrawn self-test cells and their benches, and by short decks run for the review. The failing
cases below come from those measurements and decks. The fixes were checked with ``signoff sim`` of
the named bench and ``signoff run`` of the drawn cell's configuration at the commits named, and
the whole ``.ci/run`` of 52f4275 holds every row named under "Covered by".

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The replica's Ls and L1 copies (12.5 and 13.2 ohm) were reached through 0.26 um tracks 60 to
       70 um long with single vias, about 64 ohm on the s1r side and 59 ohm on the ground side
       with the kit's Magic sheet and via resistances. With those in series with rls the tt bias
       deck read 10.69 mA of core current instead of 6.685 mA, and no run could see it, because
       every cell was extracted with capacitance only. The old drawing extracted with its wiring
       resistance read 11.25 mA at tt (63.7 % high).
     - Core current and supply power off in silicon
     - Each replica row sits on the far end of its own resistor, strapped over its whole width
       with via arrays; rls returns to vss on its own strap (Kelvin); vdd, vss and rd are 1 to 2 um
       wide. The wiring left is written beside the devices (0.33 and 0.15 ohm in the source path by
       hand, 1.0 and 0.7 ohm by Magic, about 0.5 % of core current at tt).
     - ``signoff/lna_bias.toml`` extracts the bias with ``parasitics = "rc"``, and its own rows
       core_current and bias_loop_stability run there at every corner
   * - W2
     - Of eighteen single changes to a copy of ``layout/rules.py``, seven passed every test: Metal4
       typed as layer 51 or left out, the Metal1 width threshold at 0.6 or 0.15 um, the run
       threshold at 2 um on Metal1 and on Metal2 to 5, and the n-well left in the ties.
     - Rule script can miss a violation
     - Cases on every metal for both wide-space rules, a 0.35 um Metal1 line at 0.21 um and at
       exactly 0.30 um, a 1.5 um run, and P+ in an n-well between N+ and a tie 25 um away, each
       drawn in both orders, with the kit's rule values cited (``tests/cases/layout_rules.toml``).
       Each of the seven changes, applied to a scratch copy, fails at least one case.
     - ``tests/test_layout_rules.py`` in CI
   * - W3
     - The README called the bias common-centroid, but the PMOS diode sat about 8 um off the
       centroid of its copies in x and 7 um in y, the iref and n1d units alternated ABAB with
       centroids 2.3 um apart, and the OTA's input pair was placed AB.
     - Offset in the current ratio
     - The diode and its seven copies in halves, with the diode's halves crossed about the
       centroid; the iref and n1d units on eleven places with one centroid on a middle dummy; the
       input pair in halves, ABBA.
     - core_current_mismatch (8 samples at tt) and core_current in both configurations
   * - W4
     - The replica's single-finger actives (0.81 um wide at 1.41 um, 0.34 um of diffusion on both
       sides) were not a copy of the core's two-finger units (1.32 um wide at 1.6 um, 0.34 and
       0.85 um beside each gate), so a stress or diffusion-length effect would shift the ratio.
     - Ratio error in silicon
     - Three w=8u ng=2 instances of M1 and three w=4u ng=2 of M2 at the core's pitch, with dummies
       at the row ends, repeated in the schematic; the ratio stays 6/58.
     - LVS of lna_bias; core_current and core_current_mismatch
   * - W5
     - Each core half had one 46 by 1 um substrate tie between its rows and no guard ring, and
       reached the vss pin through about 7.6 ohm of Metal1.
     - Substrate noise and latch-up margin
     - A strapped ptap1 ring around each half's rows with a bar between them, and vss on Metal1 to
       Metal5 out to a pin at each outer edge where Ls returns (about 2.1 ohm). The worst tie
       distance fell from 6.9 to 4.4 um, and S21 at tt from 16.715 to 16.666 dB (sparam at tt, extracted
       cells, commits 053535a and d6aa99c). The ring's resistance is worked out by hand and not
       extracted.
     - DRC, LVS and core_s21_high in ``signoff/lna_core.toml``; ``layout/rules.py``; the layout
       fault short_source_strap, rebased on the new drawing
   * - T1
     - test_pass and test_done carried 1 pF. Into a tester's 50 pF and 1 Mohm the pad driver rose
       to 90 % of vddd in 22.5 ns at ss, -20 C, 1.08 V, after the datasheet's read time.
     - Tester reads a wrong bit
     - Every bench loads both pins with 50 pF and 1 Mohm, and the pad driver is 2.5 times wider
       (9.1 ns to 90 % on the driver alone at that corner).
     - own row pad_settle (test_done at 90 % within the 12.5 ns before the read, every corner)
   * - T2
     - The fail skew is a fixed voltage while the held difference follows the tone's power, so the
       pass line depends on the tone level, and only -25 dBm was run. A good part at ff, 85 C and
       1.08 V would stop passing near -27 to -28 dBm.
     - Good parts fail at a low tone
     - The datasheet gives the tone window from runs (-26 to -15 dBm); a third sequence at -26 dBm
       runs in the same runs as function_mismatch_ff_hot. The held difference there was 2.99 to
       3.20 mV in the run of 52f4275, against skews of 0.85 to 1.62 mV, so the design needed no
       change. The weak-step case
       of the comparator bench gets its own row.
     - own rows function_window_low (8 samples at ff, 85 C, 1.08 V) and comparator_weak_step
   * - T3
     - The equal-level sequence raised the tone by the first cut's 9.3 dB step, while the extracted
       cells' step is about 7.1 dB, and VL read 0.51 to 1.11 dB above VH.
     - Equal-level check not at equal levels
     - The raise is the step that the detector reads at each corner (7.66 to 8.38 dB), and the
       bench prints VL - VH in dB.
     - own rows function_equal_level and equal_level_match (within 0.2 dB, every corner)
   * - T4
     - The comparator and hold benches drove the holds from a PWL source behind 5 kohm and 1.2 pF,
       a stand-in for the detector.
     - Decision and droop not on the real source
     - Both benches drive the holds from peak_detector fed from 50 ohm by a tone (1 GHz for the
       comparator, because at 500 MHz the ripple moved the held levels by up to 1.1 mV, and 250 MHz
       for the 1 us hold runs), with each level found from a six-step calibration staircase of
       the same run.
     - comparator_dead_path, comparator_small_step, comparator_weak_step,
       comparator_skew_mismatch and hold_droop
