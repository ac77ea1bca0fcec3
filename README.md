# itabi-lna

itabi-lna is a differential, gain-controlled LNA macro for the 5.725 to 5.825 GHz WLAN band in IHP
SG13G2. Each half stacks two common-source sg13_lv_nmos stages on one current (current reuse): an
inductively degenerated first stage and, above it behind an inductive interstage match, a second stage
of half its width with its source bypassed. Both run on the kit's RF device model as repeated
two-finger instances. A replica-mirror bias sets the core current from a 50 uA reference. A PMOS
shunt between the second-stage drains, with a switched re-match of the output, gives two gain states
without drawing current, and a 742-ohm resistor from each drain to vdd sets the output resistance. A
source-follower peak detector with a self-test sequencer checks the gain step on the tester. The
macro runs from 1.08 to 1.32 V and from -20 to 85 C, with 100-ohm differential ports.

```
              vdd                                          vdd
               |                                            |
              L3                                       VG2 = vdd (filtered)
               +-- C_out --+-- rf_outp                      |
   VG2 -Rb2-- M2 (W1/2)    |                       lna_bias: iref 50 uA -> PMOS copy ->
   L2 -C2--+   |           +-- lna_switch (shunt, re-match) 6/58 replica half-stack,
           |  src2 ===== C_byp to the other half            OTA holds the replica drain
           |  L1                                            0.22 V below vdd
           +-- |                                                 |
rf_inp -C_in- Lg - M1 (W1) <- Rb1 <-------------------------- VG1
                    |
                   Ls            rf_outp/n -> peak_detector -> hold node -> pad drivers -> det_out, det_ref
                    |                          hold node -> track_hold (V0, VH, VL, 2:1 share)
                   vss                         -> latch_comparator -> cmp_q
                                 lna_selftest (SystemVerilog) <- strobe, rst_n, test_en, gain_high
```

## Results

The table below is typed out by `doc/results_table.py` from `build/signoff/lna` of one whole
`.ci/run` on a clean clone of commit 52f4275, with an empty HOME on 8 cores (2110 s in all). The core,
bias and switch are drawn, and every bench that holds them simulates their extracted netlists
(capacitance only), with the lumped `ind_q10` inductors around them. The bias is also extracted with
its wiring resistance (`parasitics = "rc"`) in its own configuration, `signoff/lna_bias.toml`, where
its own core_current and bias_loop_stability rows run on that netlist with the core and switch as
schematics. `signoff/lna.toml` keeps the bias at capacitance only, because with the rc netlist one
system run at tt took 385 to 393 s instead of 322 to 334 s (about 17 % more, and 3 to 5 minutes
more of CI; `signoff sim` at commits 0dbc34a and 121d6fa). The wiring resistance left in the
replica's source path adds about 0.5 % to the core current at tt (bias bench with each extraction,
commits 121d6fa and ae43b4c). The core's own wiring resistance, such as the vss path below, is not
extracted in any configuration, so no figure includes it. The detector, holds, comparator
and logic buffers are not drawn and stay schematic in every bench, and the comparator, hold and
logic_drivers rows run on schematic cells alone. The View column says which of these a figure comes
from: the extracted cells, the schematic, the Verilog-A model fitted at each corner to the extracted
transistors of that corner, the sequencer's RTL around a behavioural model, or the OpenROAD flow's
Liberty corners. A row marked met holds at every corner it names; the figure shown is the one at tt,
or at the row's own corner, or the worst mismatch sample. The hold_droop and comparator_skew_mismatch
figures are in mV.

| Row | Limit | Figure | Status | View | Run |
|---|---|---|---|---|---|
| s21_high | >= 10 dB | 16.67 | met | extracted cells (lna_core, lna_bias, lna_switch) | tt; judged at every corner |
| nf | <= 5 dB | 3.256 | met | extracted cells (lna_core, lna_bias, lna_switch) | tt; judged at every corner |
| nf_typical | <= 3.5 dB | 3.256 | stretch, met | extracted cells (lna_core, lna_bias, lna_switch) | tt; judged at tt |
| s11 | <= -7 dB | -14.96 | met | extracted cells (lna_core, lna_bias, lna_switch) | tt; judged at every corner |
| gain_step | >= 6 dB | 7.087 | met | extracted cells (lna_core, lna_bias, lna_switch) | tt; judged at every corner |
| stability | >= 1 | 1.016 | met | extracted cells (lna_core, lna_bias, lna_switch) | tt; judged at every corner |
| bias_stability | >= 45 deg | 79.84 | met | extracted cells (lna_core, lna_bias, lna_switch) | tt; judged at every corner |
| detector_step | <= 1.5 dB | 0.375 | met | extracted cells (lna_core, lna_bias, lna_switch) | tt; judged at every corner |
| detector_step_mismatch | <= 1.5 dB | 0.3833 | met | extracted cells (lna_core, lna_bias, lna_switch) | tt sample 1; judged at tt, 8 mismatch samples |
| headroom | >= 150 mV | 177.5 | met | extracted cells (lna_core, lna_bias, lna_switch) | ss_cold; judged at ss_cold |
| power | <= 10 mW | 8.915 | met | extracted cells (lna_core, lna_bias, lna_switch) | tt; judged at tt |
| function_typical | >= 1 | 1 | met | extracted cells (lna_core, lna_bias, lna_switch) | tt; judged at tt |
| function | >= 1 | 1 | met | extracted cells (lna_core, lna_bias, lna_switch) | tt; judged at every corner |
| function_mismatch | >= 1 | 1 | met | extracted cells (lna_core, lna_bias, lna_switch) | tt sample 1; judged at tt, 4 mismatch samples |
| model_s21 | <= 1 dB | 0.017 | met | model fitted to the extracted cells (lna_core, lna_bias, lna_switch) | tt; judged at every corner |
| iip3 | >= -14 dBm | -6.806 | met | model fitted to the extracted cells (lna_core, lna_bias, lna_switch) | tt; judged at every corner |
| p1db | >= -22 dBm | -17.18 | stretch, met | model fitted to the extracted cells (lna_core, lna_bias, lna_switch) | tt; judged at every corner |
| logic_bench | <= 0 | 0 | met | RTL with a behavioural model | run once: the sequencer is simulated as RTL around a behavioural model typed at tt, and the system bench runs the logic at every corner |
| logic_reset | <= 0 | 0 | met | RTL with a behavioural model | run once: the sequencer is simulated as RTL around a behavioural model typed at tt, and the system bench runs the logic at every corner |
| flow_violations | <= 0 | 0 | met | the flow's Liberty corners | run once: the flow runs its own slow and fast Liberty corners in one run |
| flow_setup_slack | >= 0 ns | 6.592 | met | the flow's Liberty corners | run once: the flow runs its own slow and fast Liberty corners in one run |
| flow_hold_slack | >= 0 ns | 0.2547 | met | the flow's Liberty corners | run once: the flow runs its own slow and fast Liberty corners in one run |
| function_mismatch_ff_hot | >= 1 | 1 | met | extracted cells (lna_core, lna_bias, lna_switch) | ff_cold edge_sequence=1 temp=85 vdd=1.08 vddd=1.08 sample 1; judged at ff_cold, 8 mismatch samples |
| function_window_low | >= 1 | 1 | met | extracted cells (lna_core, lna_bias, lna_switch) | ff_cold edge_sequence=1 temp=85 vdd=1.08 vddd=1.08 sample 1; judged at ff_cold, 8 mismatch samples |
| function_equal_level | >= 1 | 1 | met | extracted cells (lna_core, lna_bias, lna_switch) | tt; judged at every corner |
| equal_level_match | >= -0.2 and <= 0.2 dB | -0.04443 | met | extracted cells (lna_core, lna_bias, lna_switch) | tt; judged at every corner |
| function_mismatch_ss_hot | >= 1 | 1 | met | extracted cells (lna_core, lna_bias, lna_switch) | ss_hot sample 1; judged at ss_hot, 4 mismatch samples |
| function_vddd_high | >= 1 | 1 | met | extracted cells (lna_core, lna_bias, lna_switch) | tt vdd=1.08 vddd=1.32; judged at tt |
| function_vdd_high | >= 1 | 1 | met | extracted cells (lna_core, lna_bias, lna_switch) | tt vdd=1.32 vddd=1.08; judged at tt |
| pad_settle | <= 12.5 ns | 6.576 | met | extracted cells (lna_core, lna_bias, lna_switch) | tt; judged at every corner |
| core_current | <= 10 % | 2.7 | met | extracted cells (lna_core, lna_bias, lna_switch) | tt; judged at every corner |
| core_current_mismatch | <= 10 % | 9.103 | met | extracted cells (lna_core, lna_bias, lna_switch) | tt sample 2; judged at tt, 8 mismatch samples |
| logic_drivers | <= 0 | 0 | met | schematic | tt; judged at tt |
| comparator_dead_path | <= 0 | 0 | met | schematic | tt; judged at every corner |
| comparator_small_step | >= 1 | 1 | met | schematic | tt; judged at every corner |
| comparator_weak_step | <= 0 | 0 | met | schematic | tt; judged at every corner |
| comparator_skew_mismatch | >= 0 | 0.8461 | met | schematic | tt sample 1; judged at tt, 8 mismatch samples |
| hold_droop | <= 0.5 | 0.1706 | met | schematic | ff_cold temp=85; judged at ff_cold |
| s22_high | <= -10 dB | -17.42 | met | extracted cells (lna_core, lna_bias, lna_switch) | tt; judged at every corner |
| s22_low | <= -7 dB | -10.62 | met | extracted cells (lna_core, lna_bias, lna_switch) | tt; judged at every corner |
| headroom_mismatch | >= 150 mV | 162 | met | extracted cells (lna_core, lna_bias, lna_switch) | ss_cold sample 2; judged at ss_cold, 8 mismatch samples |
| nf_fast_hot | <= 5 dB | 3.929 | met | extracted cells (lna_core, lna_bias, lna_switch) | ff_cold temp=85 vdd=1.08; judged at ff_cold |
| model_gain_step | >= 6 dB | 7.105 | met | model fitted to the extracted cells (lna_core, lna_bias, lna_switch) | tt; judged at every corner |
| model_s21_band | <= 1 dB | 0.2291 | met | model fitted to the extracted cells (lna_core, lna_bias, lna_switch) | tt; judged at every corner |

The worst corners of the same run: S21 16.35 dB at ff_cold, NF 3.89 dB at ss_hot (low gain), S11
-12.2 dB at ss_hot, gain step 6.97 dB at ss_hot, mu 1.016 at ss_cold, S22 -12.6 dB (high gain, ss_cold)
and -9.9 dB (low gain, ff_cold), phase margin 74 deg at ff_cold, detector step error 0.38 dB at ff_cold,
core current error 4.6 % at ss_cold. At ff and 85 C the NF is 3.93 dB at 1.08 V and 3.82 dB at 1.32 V.
The good sequence's held difference, (VH + V0)/2 - VL on the hold node, is 3.84 mV at its least
(ff, 85 C, 1.08 V, sample 5), and 2.99 to 3.20 mV in the same runs' sequence at -26 dBm, against the
comparator bench's skew of 0.85 to 1.58 mV over its 8 samples (1.62 mV at ff_cold). test_done settles
to 90 % of vddd 4.4 to 10.1 ns after strobe 5 over the 22 system runs, at its slowest at ss_hot. The
equal-level sequence read VL - VH of -0.04 to +0.12 dB and latched fail by 9.6 to 12.9 mV. Over its
8 mismatch samples at tt the core current error reaches 9.1 % (sample 2), close to its 10 % limit;
the design notes say what is known of that spread. On the extracted cells the core has about 1.8 dB
more gain and 0.64 dB less NF at tt than on its schematic (14.9 dB and 3.90 dB in the last whole run
on the schematic), and the stretch rows nf_typical (3.26 dB) and p1db are met.

The model, fitted at each corner, reads an IIP3 of -6.81 dBm at tt and -7.74 dBm at its worst
(ss_cold). The transistors' own intercept over -35 and -30 dBm per tone, the fit's target, is
-6.93 dBm at tt and -7.79 dBm at ss_cold. The model's intercept lies 0.05 to 0.15 dB above the
transistors' at the four corners, and the transistors' IM3 slope over that window is 2.99 to 3.03.
Its P1dB is -16.96 to -17.28 dBm. Its S21 over the band differs from the transistors' by 0.39 dB at
most over both states (ss_cold), and its gain step is 6.99 dB at its least (ss_hot). The S21 error
at 5.775 GHz (0.048 dB at its worst) is
small by construction, because the fit sets each state's transconductance from S21 there.

`signoff run signoff/lna.toml` of that run ended SIGNOFF PASS, with the spec check at 42 of 42 items
(1931 s) and the faults check at 4 of 4 (86 s). The planted faults failed their rows on patched
copies: open_ls failed s21_high (4.39 dB at its worst corner), weak_gain_switch failed gain_step
(1.93 dB) and, through the fit, the model's model_gain_step (1.94 dB), and early_pass_latch failed
logic_bench (189 failures). The specification asks for two circuit faults, one of which moves a
figure of the model, and open_ls and weak_gain_switch are those two. The three cells' own
configurations ended SIGNOFF PASS, lna_bias with its wiring resistance extracted and its
core_current row met (4.20 % at its worst corner, ss_cold), and the layout fault short_source_strap
failed LVS in `signoff/lna_core.toml`. `signoff/pending` is empty. `doc/design_notes.rst` keeps the seventeen
slips tried earlier for a model fault as a record of the old two-tone.

The crossings of the specified ranges beyond the four corners are in `doc/crossings.rst`, from
`make crossings`, which ran once on the final circuits at commit 8f17010ce1 on 2026-12-25 (80 runs,
with the core, bias and switch extracted). Every binding row was met at all eight crossings, and
every run reached a DC operating point on ngspice's sparse solver. The power row, held at tt alone,
read 10.03 and 10.16 mW with fast devices at 1.32 V and wcs passives, the highest supply power of the
crossings, against 8.92 mW at tt. The equal-level bench does not run there, because its tone raise
is calibrated at the four corners. The record's schematic section is older and marked superseded.
The system fixture's step hints through the comparator's decision (commit 52f4275) came after that
record and change no circuit; the crossings were not run again with them.

Every ngspice deck run of the spec check in the run above (84 runs) reached a true DC operating
point: 83 of their logs show dynamic gmin stepping completed, the 84th (logic_smoke, lna_logic
alone) prints its initial transient solution with no stepping note, because its operating point
converged without gmin or source stepping, and none shows a transient operating point. The bias
has a start-up branch, the comparator's output latch is cleared while its clock is low, and the
sequencer's idle outputs leave the holds tracking (doc/design_notes.rst). Every bench uses
ngspice's default sparse solver: with the core extracted, KLU found no operating point at ss with bcs
passives at -20 C (doc/design_notes.rst).

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| rf_inp, rf_inn | in | RF | 100-ohm differential input, DC-blocked inside |
| rf_outp, rf_outn | out | RF | 100-ohm differential output, DC-blocked inside |
| gain_high | in | vddd | gain state in normal operation (1 = high gain) |
| test_en | in | vddd | the self-test owns the gain state while 1 |
| strobe | in | vddd | tester strobe, each rising edge advances the self-test |
| rst_n | in | vddd | asynchronous self-test reset, active low |
| test_pass, test_done | out | vddd | latched self-test result, sequence complete |
| det_out, det_ref | out | analog | detector level and its no-signal replica, each through its own pad driver one PMOS Vgs above the hold node, to test pads rated for a tester channel of 50 pF and 1 Mohm (every bench loads both so) |
| iref | in | analog | 50 uA reference current sunk by the macro |
| vdd, vddd, vss | supply | | 1.08 to 1.32 V analog and logic supplies, each anywhere in that range whatever the other, ground |

## Using it

`signoff` is the sign-off tool that this project needs; it is installed on the machine and not part
of the project. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. The set-up needs
the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, OpenVAF, Icarus Verilog, Verilator, OpenROAD-flow-scripts
under `$FLOW_HOME` (default `/opt/orfs/flow`) and Python 3 with the packages in
`requirements.txt` (ngspice's raw files are read through spicelib's RawRead, S-parameters are
reduced with scikit-rf, and `layout/rules.py` reads GDS with the klayout package). The layout scripts
run in KLayout's own Python (`$PYTHON_EXE`, default `/opt/eda/bin/python3`), which loads the kit's
PCells.

| Command | What it does |
|---|---|
| `make layout` | draws `build/gds/lna_core.gds`, `lna_bias.gds` and `lna_switch.gds` from `layout/*.py` |
| `make layout-rules` | measures LU.b and the wide-metal spacing rules on the three GDS with `layout/rules.py` |
| `make sim` | builds the sequencer and runs the whole-macro self-test (system bench) at tt, printing selftest_pass |
| `make test` | builds (the sequencer and the three layouts), runs pytest, prints `signoff/pending`, runs `layout/rules.py` and runs `signoff run` on every configuration in `signoff/` |
| `.ci/run` | installs what the project uses (a Python venv with `requirements.txt`) and runs `make test` |
| `signoff sim signoff/lna.toml BENCH --corner tt` | one bench at one corner, while designing |
| `make crossings` | outside CI: each block's shortest bench and the system bench at the crossings of the specified ranges, written to `doc/crossings.rst` |
| `make model` | compiles `model/itabi_lna.va` with OpenVAF into `build/itabi_lna.osdi` (part of `make all`) |
| `make logic` | the sequencer's self-checking bench (Verilator) and its reset test (Icarus) |
| `make flow` | the stock OpenROAD flow of `lna_selftest` on ihp-sg13g2 into `build/flow/` |
| `make linearity` | outside CI: the model bench at each corner with the transistors' two-tone transient at five levels per tone (-45 to -25 dBm), written to `doc/linearity.rst`; exits non-zero on any failed run or missing intercept |
| `make plots RUN=build/signoff/lna` | outside CI: the datasheet's plots and tables from one signoff run (needs matplotlib) |

## Benches

Every bench is a plain ngspice deck in `benches/`. Inputs come from 50-ohm sources per side through
the bondwire and pad models of `benches/lna_fixtures.spice`, outputs carry their pads, a mixer-like
load and 50 ohm, det_out and det_ref each carry a tester DC channel (50 pF and 1 Mohm), and iref comes
from a 50 uA source with 1 Mohm beside it. Times are the wall times of the runs at tt (headroom at
ss_cold, hold at ff_cold and 85 C; logic and flow run once) in the `.ci/run` named under Results,
with eight runs in parallel and the core, bias and switch extracted.

| Bench | Analysis | Figures | Time at tt |
|---|---|---|---|
| sparam | .sp on four single-ended ports, both states, mixed mode by `benches/sparam_post.py` | s21_high_db, s11_worst_db, gain_step_db, mu_min, s22_high_db, s22_low_db | 18 s |
| noise | .noise with a floating 100-ohm source, both states, NF at 290 K by `benches/noise_post.py` | nf_worst_db | 9 s |
| headroom | 2 us transient, high gain; each device's Vdsat from 58 single-finger probe devices driven by copies of its node voltages | vds_margin_mv | 13 s |
| bias | start-up transient from a vdd ramp with VG1 at 0, two AC runs through a Tian probe at the OTA input, then operating points with the inductors' DC resistance halved and doubled | phase_margin_deg, core_current_error_pct, startup_us, core_current_rdc_half_ma, core_current_rdc_double_ma | 68 s |
| power | 400 ns idle transient, high gain, test_en low | supply_mw | 20 s |
| detector | 53 ns transient (RF off, then high and low gain at -25 dBm for 25 ns each) read on the hold node, a DC sweep of the hold node for det_out, then .ac in both states | step_error_db, high_level_mv, hold_step_error_db, pad_step_error_db | 237 s |
| system | 309 ns transient of the whole macro with lna_selftest in d_cosim, good and no-RF tester sequences at a 25 ns strobe, and a third sequence at -26 dBm in the runs at ff, 85 C and 1.08 V | selftest_pass, decision_good_mv, pad_settle_ns, edge_pass | 262 s (the runs at ff, 85 C with the third sequence 441 to 471 s) |
| system_equal | 149 ns transient of the whole macro, the equal-level tester sequence at a 25 ns strobe with the tone raise of its corner | equal_level_fail, equal_level_db, margin_equal_mv | 274 s |
| logic_smoke | lna_logic alone, two sequences | logic_errors | 19 s |
| comparator | peak_detector, track_hold and latch_comparator through the sequence, driven from 50 ohm by a 1 GHz tone whose levels come from a calibration staircase in the same run | skew_mv, dead_path_pass, small_step_pass, weak_step_pass | 42 s |
| hold | peak_detector and the holds over a 1 us strobe period, driven by a 250 MHz tone at three level pairs from a calibration staircase | droop_mv | 90 s |
| model | command `benches/model_bench.py`: the fit's transistor runs (S-parameters, .noise, detector at four levels, two-tone at -35 and -30 dBm per tone and single tone at -20 and -15 dBm, each 20 ns of settling and a record at a fixed 9.77 ps step), then the model's runs | s21_error_db, iip3_dbm, p1db_in_dbm, transistor_iip3_dbm, iip3_error_db and the record figures | 459 s |
| model_linear | command `benches/model_linear_bench.py`: the transistors' S-parameters at the pins and in the fixture, the linear fit, and the model's S-parameter run | gain_step_db, s21_band_error_db | 24 s |
| logic | command `benches/logic_bench.py`: the sequencer's self-checking bench (Verilator) and reset test (Icarus), run once | failures, unknown_outputs | 19 s |
| flow | command `flow/run.sh`: the stock OpenROAD flow of the sequencer, run once | violations, setup_slack_ns, hold_slack_ns, density_errors | 89 s |

The whole `.ci/run` named under Results took 2110 s (35 minutes) on 8 cores. That meets the limit of
45 minutes and misses the aim of 30 minutes by 5 minutes. The spec check of `signoff/lna.toml` took
1931 s and its faults check 86 s; the venv, pytest, the layouts, the rule script and the three
cells' configurations took the remaining 93 s. The spec check ran 15,217 s of runs on 8 cores
(1,902 s if they packed perfectly): the system bench 7,532 s (22 runs of 193 to 471 s, the eight
at ff, 85 C with their third sequence 441 to 471 s), the detector bench 2,885 s (12 runs of 227 to
261 s), the model bench 1,853 s (4 runs of 431 to 491 s, each with up to three ngspice runs of its
own), system_equal 1,090 s (4 runs of 223 to 317 s), the bias bench 713 s, the comparator bench
516 s (12 runs of 42 to 45 s, with the detector and its calibration staircase) and all the rest
628 s. Runs start in the order of the rows, the locked rows first, so `signoff/lna.toml` lists its
longest own rows first and the short runs fill the end.

The previous whole CI run that passed, on commit 659a3ed, took 2343 s. The self-test rows added
since (the third sequence at -26 dBm, pad settling, the equal-level match and the weak step) add no
runs, the comparator and hold benches grew from 13 and 3 s to 42 and 90 s with the detector in
front, and the equal-level runs became shorter with the smaller tone raise. The whole run of 43d6440
failed one run of function_mismatch_ff_hot on a time step too small in the comparator's decision,
which the step hints of 52f4275 mend (doc/design_notes.rst), and its time is not counted.

An earlier whole run, on commit 483e42e, took 4995 s, with 4567 s in the spec check. These changes
of 659a3ed cut it, none of which drops a row, corner, mismatch sample or sequence (`doc/design_notes.rst`):
- The system bench runs the good and no-RF sequences at a 25 ns strobe (40 ns before the compare
  phase), so its transient fell from 690 to 309 ns. The equal-level sequence runs on its own bench
  at the four corners.
- The detector bench reads its levels on the hold node with 25 ns phases, and det_out from a DC
  sweep of the hold node.
- The bias bench takes the inductor resistance spread from operating points instead of two more
  start-up transients.

In 659a3ed the model bench grew from 423 to 493 s at tt, because its fit now runs two two-tone levels, a
compression run and a model run for each share of the soft limit.

The extracted core has 232 single-finger RF-mode devices where the schematic has 116 two-finger
instances, and a whole-macro transient took about 3.5 times as long as on the schematic when first
measured. The system bench runs at xtrtol 14 and the detector bench on the trapezoidal rule. A looser
reltol (1e-3) cut a single system run at tt from 977 to 362 s of analysis in an earlier deck but moved
the held high-gain level by 4.6 mV of a 21 mV step, so the benches keep 1e-4.

We checked that the kit's rppd makes thermal noise in .noise: `tests/test_kit_noise.py` runs
`tests/cases/rppd_noise.sp` and finds the noise of a 20 kohm rppd within 2 % of sqrt(4kTR) at 27 C, so
the bias and gate resistors' noise is in every NF figure without an added source.

The system bench runs two sequences in one transient. A good sequence must latch pass, and a
sequence with no RF (V0 = VH = VL) must latch fail. selftest_pass is 1 only when both do so, and
every corner, mismatch sample and supply split runs both. In the runs of function_mismatch_ff_hot
(ff, 85 C, 1.08 V, where the held difference is least) a third sequence with the tone at -26 dBm, the
low edge of the tone window, must latch pass too (function_window_low). The system_equal bench runs
an equal-level sequence at the four corners, in which the tester raises its tone in the low-gain
phase by the step that the detector reads at that corner (7.90 dB at tt, 8.32 dB at ss_cold,
7.66 dB at ss_hot and 8.38 dB at ff_cold), so VL equals VH as a dead gain switch gives.
equal_level_fail is 1 when it latches fail, and equal_level_match holds VL - VH within 0.2 dB. The
raise is a tester calibration typed into the deck for the four corners and found by runs at each,
because VL rises only 0.49 to 0.68 dB per dB of raise where the low-gain path compresses. The deck
stops with an error at any other supply and temperature, so it does not run at the crossings. Both
decks include `benches/system_tester.spice`, which holds the tester, its loads and the macro.
test_pass and test_done each carry a tester channel of 50 pF and 1 Mohm in every bench that has
them.

## Self-test

The tester pulses strobe every 25 ns in the benches, with 40 ns from strobe 4 to strobe 5 for the
comparator's decision, and gates its -25 dBm tone at 5.775 GHz. 25 ns is the shortest strobe period
that was run on transistors, and the longest allowed is 1 us. The sequencer
(`rtl/lna_selftest.sv`) steps on each rising strobe edge while test_en is high:

| Strobe | Phase | Gain | Holds | Tester |
|---|---|---|---|---|
| reset | IDLE | gain_high | all three track the detector's hold node | RF off |
| 1 | ZERO | high | all track | RF off |
| 2 | HIGH | high | V0 held | turns the tone on |
| 3 | LOW | low | VH held | tone on |
| 4 | COMPARE | low | VL held, shared; cmp_clk rises half a period later | tone off after this strobe |
| 5 | DONE | gain_high | all track | reads test_pass and test_done |

The comparator decides pass when (VH + V0)/2 is above VL, which under the detector's square law is a
gain step above about 3.5 dB. It is skewed towards fail, so equal levels latch fail. The skew is a
fixed voltage while the held difference grows with the tone's power, so a good part passes only
above a least tone level. The datasheet gives the window from its runs: -26 dBm, held by
function_window_low at ff, 85 C and 1.08 V over 8 samples, to -15 dBm, the highest level run.
The pad drivers of test_pass and test_done are sized for a tester channel of 50 pF and 1 Mohm, and
pad_settle holds test_done at 90 % of vddd within the 12.5 ns before the read at every corner. The tester reads
the step itself, and the absolute high-gain level that screens a dead half, from det_out against V0.
The strobe period must be at most 1 us: over that time the held levels droop by at most 0.5 mV
at ff and 85 C, mostly through gate tunnelling into the comparator's large input pair (hold bench).
Slow DC readings of det_out are therefore taken outside the sequence, with test_en low.

## Model, sequencer bench and flow

`model/itabi_lna.va` is a Verilog-A model of the macro's RF path and detector, compiled by OpenVAF and
loaded by signoff through `[spice] osdi`. It holds an input loop and tank that give the input match, a
transconductance per gain state with a third-order term and a soft limit into an output tank, one
input noise source, and the detector's transfer as a power law of the output amplitude with its
settling. The model bench (`benches/model_bench.py`) fits it at each corner from runs of the extracted
transistors of that corner: S-parameters in both states, `.noise`, a detector run over three or more
levels, a single-tone compression run, and a coherent two-tone transient (5.75 and 5.8 GHz, on 50 MHz
bins) at a fixed step at two levels of the transistors' slope-3 window. The third-order term is fitted
over that window and the soft limit to the compression run. The bench then simulates the model and
prints s21_error_db, the worst S21 difference over the band in both states (model_s21_band), iip3_dbm,
p1db_in_dbm, the transistors' intercept beside the model's with their difference, and, for the record,
the model's NF, gain step and detector step beside the transistors'. The fitted card is written to
`RUN/spec/model/CORNER/model_params.spice`, and `doc/datasheet.rst` says how to use it.

Note that S21 at 5.775 GHz, the gain step, the high-gain NF, the detector step and the transistors'
intercept are targets of the fit. The model's agreement with them shows that the fit took and is no
independent check of the model. The low-gain NF and the S21 over the band are not fitted. The
model_gain_step row holds the model's fitted gain step to at least 6 dB at every corner on a short command bench
of its own (the transistors' S-parameters, the linear fit and the model's S-parameter run), so that a
slip in the gain switch reaches the model through the fit.

`make linearity` ran on 2026-12-25 at commit f670cfe with the core, bias and switch extracted, at the
four corners, and its record is `doc/linearity.rst`. The transistors' two-tone runs there at five
levels per tone from -45 to -25 dBm with the fixed step and settling of the bench. No run failed. The
transistors' IM3 slope is 3.00 within 0.04 over -45 to -25 dBm at tt, and their intercept over the
slope-3 window is -7.01 dBm at tt against the model's -7.06 dBm over the same levels. At ss_cold they
read -7.84 and -7.87 dBm, at ss_hot -7.00 and -7.07 dBm, and at ff_cold -6.84 and -6.70 dBm (there
over -45 to -30 dBm). The previous record, from the adaptive step, read IM3 slopes of 1.98 and
2.65 at tt and had no transistor intercept. The review traced that to the step control
(`doc/design_review.rst`, K1).

The logic bench (`benches/logic_bench.py`) runs two simulations of `rtl/lna_selftest.sv`. The
self-checking testbench `tb/lna_selftest_tb.sv` (Verilator, `--binary --timing`) puts the sequencer
around a model of the detector path, whose hold levels, S21, gain step and comparator skew are typed in
from the tt runs of an earlier whole CI run, each with its bench named beside it. It runs a good part, a
part at the detector's own step, a dead chain, a 3 dB step and equal levels at strobe periods of 40 ns
and 1 us, rst_n and test_en dropped in each phase, strobes with test_en low, and gain_high toggled
during and after the sequence. Every output is compared with the phase table after every strobe edge,
and each mismatch counts as a failure. The reset test `tb/lna_selftest_reset_tb.sv` (Icarus) powers up
with every input and flop unknown, holds rst_n low or test_en low, and counts the outputs that are X or
Z after each strobe edge.

`flow/run.sh` runs the stock OpenROAD flow (`$FLOW_HOME`, platform ihp-sg13g2) on the sequencer into
`build/flow/`, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, a 5 % derate
early and late, strobe as the clock at 25 ns, and rst_n, test_en, gain_high and cmp_q as asynchronous
inputs (`flow/lna_selftest/constraint.sdc`). The die is 130 um square with a 90 um core, because the
stock power grid needs a core wider than about 80 um for its TopMetal straps. The flow bench prints
the routing DRC markers, the KLayout DRC errors and the antenna violations left by the flow as
violations, and the worst setup and hold slack of both corners. The platform's minimal KLayout deck
also reports the layer-density rules (Metal1 to TopMetal2, active and gate-poly fill), which hold on
the whole chip after its fill and cannot be met by a 130 um block alone. The bench prints their count
as density_errors and leaves them out of violations. The flow's own `make lvs` target fails as
installed, so it is not run, and the sequencer's LVS is not checked.

## Layout

The core, bias and switch are drawn by one KLayout script each (`layout/`), which places the kit's
PCells and draws the wiring. The ten inductors, the detector, the holds, the comparator and the logic
are not drawn. The core's two halves mirror each other about one axis, with 29 two-finger instances
of M1 and of M2 in a row each, the neutralisation and bypass capacitors placed symmetrically, and its
inductor pins on TopMetal2 at the cell's edge. Each half's two rows sit inside a ring of ptap1 ties
with a bar between the rows, all strapped on Metal1, and vss leaves each ring on a Metal1 to Metal5
stack to a pin at the outer edge, beside the s1 pin where Ls returns (about 2.1 ohm from the ring's
inner side, worked out from the drawn widths). The bias copies a core finger: its replica is three
w=8u ng=2 instances of M1 and three w=4u ng=2 of M2 at the core's 1.6 um pitch with dummies at the
row ends, and each replica row sits on the far end of its own rppd copy of L1 or Ls, strapped over
the resistor's whole width with via arrays. rls returns to vss on its own strap (Kelvin), and the
wiring left in each replica path is written beside the devices in `layout/lna_bias.py` (0.33 ohm from
the vss pin to rls and 0.15 ohm from rls to the M1 sources, by hand). The PMOS diode and its seven
copies are drawn in halves with the diode's halves crossed about the centroid, the iref and n1d
units share one centroid on a dummy, and the OTA's input pair is drawn ABBA. The switch keeps its
PMOS and both rppd arms symmetric between d2p and d2n.

| Cell | Size (um) | Area (um2) | Wiring capacitance (fF) | DRC | LVS | Own rules (LU.b worst tie distance) | Own row, worst corner |
|---|---|---|---|---|---|---|---|
| lna_core | 160.8 x 84.0 | 13511 | 496 | 0 errors | match | pass (4.4 um) | core_s21_high 16.5 dB |
| lna_bias | 125.5 x 110.0 | 13814 | 777 | 0 errors | match | pass (10.9 um) | bias_loop_stability 74.2 deg, core_current 4.20 % (rc extraction) |
| lna_switch | 48.0 x 49.0 | 2352 | 107 | 0 errors | match | pass (2.7 um) | switch_gain_step 6.34 dB |

The figures are from the `.ci/run` named under Results: the kit's KLayout deck with antenna and
density rules not run, as signoff notes, Magic's extraction with netgen's match, and
`layout/rules.py`, which measures LU.b and the wide-metal spacing rules (Metal1, Metal2 to Metal5 and
TopMetal2) and found no violation. Each cell's own configuration (`signoff/CELL.toml`) runs its locked
row with that cell alone extracted and ended SIGNOFF PASS. The planted layout fault short_source_strap
(the M1 source strap of each half ends short of the riser to its Ls pin) fails LVS and is caught in
`signoff/lna_core.toml`.

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, hand-written except `lna_core.spice`, which `cells/lna_core.py` types out; `lna_amp`, `lna_rf` and `itabi_lna` are the levels above the leaf cells |
| `rtl/lna_selftest.sv` | the self-test sequencer |
| `layout/` | one KLayout script a drawn cell (`lna_core.py`, `lna_bias.py`, `lna_switch.py`) on the shared `kit.py`, and `rules.py`, which measures two of the kit's rules on their GDS |
| `benches/` | ngspice decks, fixtures, the two post scripts, the model bench (`model_bench.py` and its decks), the logic bench (`logic_bench.py`) and `crossings.py` (`make crossings`) |
| `lna_meas/` | raw-file reader, mixed-mode reduction, mu, band picks, noise figure, and the two-tone FFT bins and intercepts (`spectrum.py`) |
| `tests/` | pytest cases for the measurement code, the layout rule script and the kit check; `tests/faults/` holds the planted faults |
| `signoff/` | `lna.toml`, one configuration for each drawn cell (`lna_core.toml`, `lna_bias.toml`, `lna_switch.toml`), the copied limits and `pending` |
| `model/` | the Verilog-A model `itabi_lna.va` and its fit (`fit.py`) |
| `tb/` | the sequencer's self-checking testbench and its reset test |
| `flow/` | the OpenROAD flow of the sequencer: `lna_selftest/config.mk`, its SDC, `run.sh` and the figures script |
| `doc/` | the datasheet (`datasheet.rst`, with `plots.py`, `datasheet_tables.py` and `img/`), design review, design notes, the crossings record and the results-table script |
