# itabi-lna

itabi-lna is a differential, gain-controlled LNA macro for the 5.725 to 5.825 GHz WLAN band in IHP
SG13G2. Each half stacks two common-source sg13_lv_nmos stages on one current (current reuse): an
inductively degenerated first stage and, above it behind an inductive interstage match, a second stage
of half its width with its source bypassed. Both run on the kit's RF device model as repeated
two-finger instances. A replica-mirror bias sets the core current from a 50 uA reference, a PMOS
shunt between the second-stage drains, with a switched re-match of the output, gives two gain states
without drawing current, and a source-follower peak detector with a self-test sequencer checks the
gain step on the tester. The macro runs from 1.08 to 1.32 V and from -20 to 85 C, with 100-ohm
differential ports.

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
`.ci/run` on a clean clone, with the circuits, benches and limits committed here. Every figure comes
from the schematic: the cells are hand-written SPICE (the core's repeated device lines are typed out
by `cells/lna_core.py`), the inductors are the lumped `ind_q10` model, and no layout is drawn yet. A row
marked met holds at every corner it names; the figure shown is the one at tt, or at the row's own
corner, or the worst mismatch sample. The hold_droop and comparator_skew_mismatch figures are in mV.

| Row | Limit | Figure | Status | Run |
|---|---|---|---|---|
| s21_high | >= 10 dB | 14.91 | met | schematic, tt; judged at every corner |
| nf | <= 5 dB | 3.895 | met | schematic, tt; judged at every corner |
| nf_typical | <= 3.5 dB | 3.895 | stretch, not met | schematic, tt; judged at tt |
| s11 | <= -7 dB | -16.9 | met | schematic, tt; judged at every corner |
| gain_step | >= 6 dB | 7.428 | met | schematic, tt; judged at every corner |
| stability | >= 1 | 1.016 | met | schematic, tt; judged at every corner |
| bias_stability | >= 45 deg | 85.94 | met | schematic, tt; judged at every corner |
| detector_step | <= 1.5 dB | 0.34 | met | schematic, tt; judged at every corner |
| detector_step_mismatch | <= 1.5 dB | 0.3477 | met | schematic, tt sample 2; judged at tt, 8 mismatch samples |
| headroom | >= 150 mV | 177.5 | met | schematic, ss_cold; judged at ss_cold |
| power | <= 10 mW | 8.913 | met | schematic, tt; judged at tt |
| function_typical | >= 1 | 1 | met | schematic, tt; judged at tt |
| function | >= 1 | 1 | met | schematic, tt; judged at every corner |
| function_mismatch | >= 1 | 1 | met | schematic, tt sample 1; judged at tt, 4 mismatch samples |
| model_s21 | <= 1 dB | - | pending | not built |
| iip3 | >= -14 dBm | - | pending | not built |
| p1db | >= -22 dBm | - | stretch, not built | not built |
| logic_bench | <= 0 | - | pending | not built |
| logic_reset | <= 0 | - | pending | not built |
| flow_violations | <= 0 | - | pending | not built |
| flow_setup_slack | >= 0 ns | - | pending | not built |
| flow_hold_slack | >= 0 ns | - | pending | not built |
| core_current | <= 10 % | 2.729 | met | schematic, tt; judged at every corner |
| core_current_mismatch | <= 10 % | 6.569 | met | schematic, tt sample 3; judged at tt, 8 mismatch samples |
| logic_drivers | <= 0 | 0 | met | schematic, tt; judged at tt |
| function_mismatch_ss_hot | >= 1 | 1 | met | schematic, ss_hot sample 1; judged at ss_hot, 4 mismatch samples |
| comparator_dead_path | <= 0 | 0 | met | schematic, tt; judged at every corner |
| comparator_small_step | >= 1 | 1 | met | schematic, tt; judged at every corner |
| comparator_skew_mismatch | >= 0 | 1.206 | met | schematic, tt sample 8; judged at tt, 8 mismatch samples |
| hold_droop | <= 0.5 | 0.19 | met | schematic, ff_cold temp=85; judged at ff_cold |
| function_vddd_high | >= 1 | 1 | met | schematic, tt vdd=1.08 vddd=1.32; judged at tt |
| function_vdd_high | >= 1 | 1 | met | schematic, tt vdd=1.32 vddd=1.08; judged at tt |
| s22_high | <= -10 dB | -14.84 | met | schematic, tt; judged at every corner |
| s22_low | <= -7 dB | -10.61 | met | schematic, tt; judged at every corner |
| headroom_mismatch | >= 150 mV | 162.7 | met | schematic, ss_cold sample 4; judged at ss_cold, 8 mismatch samples |
| nf_fast_hot | <= 5 dB | 4.693 | met | schematic, ff_cold temp=85 vdd=1.08; judged at ff_cold |
| function_mismatch_ff_hot | >= 1 | 1 | met | schematic, ff_cold temp=85 vdd=1.08 vddd=1.08 sample 1; judged at ff_cold, 8 mismatch samples |

The worst corners of the same run: S21 14.6 dB at ss_hot, NF 4.54 dB at ss_hot (low gain), S11
-13.5 dB at ff_cold, gain step 7.1 dB at ss_hot, mu 1.016, S22 -11.6 dB (high gain, ss_cold) and
-10.1 dB (low gain, ff_cold), phase margin 83 deg at ff_cold, detector step error 0.34 dB at tt, core
current error 4.6 % at ss_cold. At ff and 85 C the NF is 4.69 dB at 1.08 V and 4.54 dB at 1.32 V. The
sign-off ends SIGNOFF OPEN, because the rows marked pending are on `signoff/pending` with the parts not
built yet. The crossings of the specified ranges beyond the four corners are in `doc/crossings.rst`,
from `make crossings` on the same schematic: every row that binds there is met, and every bench finds
a DC operating point. The comparator, detector and system benches there were run after the last
change (the comparator's skew capacitor and the detector bench's solver). The other benches' runs are
from the commit before, whose cells differ from these only in that capacitor.

Every bench reaches a true DC operating point at the four corners and at the crossings, as ngspice's
logs of the run above and of `make crossings` show (no transient fallback). Most of them get there
by gmin stepping. The bias has a start-up branch, the comparator's output latch is cleared while its
clock is low, and the sequencer's idle outputs leave the holds tracking (doc/design_notes.rst).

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
the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Icarus Verilog and Python 3 with the packages in
`requirements.txt` (ngspice's raw files are read through spicelib's RawRead, and S-parameters are
reduced with scikit-rf).

| Command | What it does |
|---|---|
| `make sim` | builds the sequencer and runs the whole-macro self-test (system bench) at tt, printing selftest_pass |
| `make test` | builds, runs pytest, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/` |
| `.ci/run` | installs what the project uses (a Python venv with `requirements.txt`) and runs `make test` |
| `signoff sim signoff/lna.toml BENCH --corner tt` | one bench at one corner, while designing |
| `make crossings` | outside CI: each block's shortest bench and the system bench at the crossings of the specified ranges, written to `doc/crossings.rst` |

## Benches

Every bench is a plain ngspice deck in `benches/`. Inputs come from 50-ohm sources per side through
the bondwire and pad models of `benches/lna_fixtures.spice`, outputs carry their pads, a mixer-like
load and 50 ohm, det_out and det_ref each carry a tester DC channel (50 pF and 1 Mohm), and iref comes
from a 50 uA source with 1 Mohm beside it. Wall times are from single runs at tt with `signoff sim` on
an idle machine, except detector and system, whose analysis times are from their logs in the `.ci/run`
above (eight runs in parallel there).

| Bench | Analysis | Figures | Time at tt |
|---|---|---|---|
| sparam | .sp on four single-ended ports, both states, mixed mode by `benches/sparam_post.py` | s21_high_db, s11_worst_db, gain_step_db, mu_min, s22_high_db, s22_low_db | 7 s |
| noise | .noise with a floating 100-ohm source, both states, NF at 290 K by `benches/noise_post.py` | nf_worst_db | 4 s |
| headroom | 2 us transient, high gain | vds_margin_mv | 5 s |
| bias | start-up transient from a vdd ramp with VG1 at 0, two AC runs through a Tian probe at the OTA input, then the start-up again with the inductors' DC resistance halved and doubled | phase_margin_deg, core_current_error_pct, startup_us, core_current_rdc_half_ma, core_current_rdc_double_ma | 57 s |
| power | 400 ns idle transient, high gain, test_en low | supply_mw | 8 s |
| detector | 100 ns transient (RF off, then high and low gain at -25 dBm for 45 ns each), then .ac in both states | step_error_db, high_level_mv, hold_step_error_db | 376 s analysis |
| system | 690 ns transient of the whole macro with lna_selftest in d_cosim, three tester sequences | selftest_pass, decision_good_mv | 431 s analysis |
| logic_smoke | lna_logic alone, two sequences | logic_errors | 20 s |
| comparator | track_hold and latch_comparator through the sequence from a 5 kohm, 1.2 pF detector model | skew_mv, decision checks | 13 s |
| hold | the holds over a 1 us strobe period | droop_mv | 4 s |

The whole `.ci/run` took 28 minutes on 8 cores (an earlier run with `make crossings` beside it took
38.5). The whole-macro transient takes about four times as long as with the first cut's plain-model
core (431 s of analysis at tt against 105 s), and the system bench runs 23 times (four corners, 16
mismatch samples, the two supply splits and a fault), so this bench sets CI's time.

We checked that the kit's rppd makes thermal noise in .noise: `tests/test_kit_noise.py` runs
`tests/cases/rppd_noise.sp` and finds the noise of a 20 kohm rppd within 2 % of sqrt(4kTR) at 27 C, so
the bias and gate resistors' noise is in every NF figure without an added source.

The system bench runs three sequences in one transient. A good sequence must latch pass, and a
sequence with no RF (V0 = VH = VL) and one where the tester raises its tone by the nominal gain step
in the low-gain phase (VL about VH, as a dead gain switch gives) must both latch fail. selftest_pass
is 1 only when all three do so.

## Self-test

The tester pulses strobe every 40 ns and gates its -25 dBm tone at 5.775 GHz. The sequencer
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
gain step above about 3.5 dB. It is skewed towards fail, so equal levels latch fail. The tester reads
the step itself, and the absolute high-gain level that screens a dead half, from det_out against V0.
The strobe period must be at most 1 us: over that time the held levels droop by at most 0.5 mV
at ff and 85 C, mostly through gate tunnelling into the comparator's large input pair (hold bench).
Slow DC readings of det_out are therefore taken outside the sequence, with test_en low.

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, hand-written except `lna_core.spice`, which `cells/lna_core.py` types out; `lna_amp`, `lna_rf` and `itabi_lna` are the levels above the leaf cells |
| `rtl/lna_selftest.sv` | the self-test sequencer |
| `benches/` | ngspice decks, fixtures, the two post scripts and `crossings.py` (`make crossings`) |
| `lna_meas/` | raw-file reader, mixed-mode reduction, mu, band picks and noise figure |
| `tests/` | pytest cases for the measurement code and the kit check; `tests/faults/` holds the planted faults |
| `signoff/` | `lna.toml`, the copied limits (the macro's and the three cells' to be drawn) and `pending` |
| `doc/` | design review, design notes, the crossings record and the results-table script |
