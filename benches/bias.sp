itabi-lna bias loop: phase margin through a Tian probe, start-up from a vdd ramp
.include lna_fixtures.spice
.include ../cells/lna_amp.spice
.include ../cells/ind_q10.spice

* SUPPLIES AND REFERENCE
* The DC value serves the AC runs, the ramp the start-up transient.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vddd vddd 0 {vddd}
iref vdd iref 50u
riref vdd iref 1meg

* AMPLIFIER WITH THE LOOP BROKEN AT THE OTA INPUT
* The core gates are the loop's load, and its RF ports see 50 ohm through the bondwire.
* vprobe carries the loop's DC, iprobe injects nothing until the second AC run.
rsp sp 0 50
rsn sn 0 50
xbwp sp rf_inp bondwire
xbwn sn rf_inn bondwire
rlp rf_outp 0 50
rln rf_outn 0 50
vgain gain_hi 0 {vddd}
xamp rf_inp rf_inn rf_outp rf_outn gain_hi iref rd rd_sense vdd vddd 0 lna_amp
vprobe rd_sense rd dc 0 ac 0
iprobe 0 rd dc 0 ac 0

.ic v(xamp.xbias.vg1o)=0 v(xamp.vg1)=0

* The kit's rppd model has a second root with its body pinched off. At ff_cold, with the bias
* extracted with its wiring, the operating point at half the inductor resistance once settled there
* with VG2 at 0 V and no current at all. The start-up transient ignores this nodeset (uic).
.nodeset v(xamp.vg2)={vdd}

.control
set num_threads=1

* START-UP AND OPERATING POINT
* The supply ramps from 0 with VG1 at 0, so the loop must bring the core to its current on its own.
* The settled end of the same run gives the operating point.
tran 2n 6u uic
* Core current from the current in both Ls, so that it holds whatever DC resistance ind_q10 has.
meas tran ls_p_a find i(l.xamp.xlsp.l1) at=5.9u
meas tran ls_n_a find i(l.xamp.xlsn.l1) at=5.9u
let core_a = ls_p_a + ls_n_a
let core_current_ma = 1000 * core_a
meas tran iref_node_v find v(iref) at=5.9u
meas tran vdd_v find v(vdd) at=5.9u
let iref_in = 50u + (vdd_v - iref_node_v) / 1meg
let ratio = core_a / (2 * 58 * 7 / 6 * iref_in)
let error_pct = 100 * abs(ratio - 1)
echo "core_current_ma = $&core_current_ma"
echo "core_current_ratio = $&ratio"
echo "core_current_error_pct = $&error_pct"
meas tran vg1_v find v(xamp.vg1) at=5.9u
meas tran rd_v find v(rd) at=5.9u
meas tran tap_v find v(xamp.xbias.tap) at=5.9u
let rd_error_mv = 1000 * (rd_v - tap_v)
let pmos_copy_vsd_mv = 1000 * (vdd_v - rd_v)
echo "rd_error_mv = $&rd_error_mv"
echo "pmos_copy_vsd_mv = $&pmos_copy_vsd_mv"

* START-UP
* startup_us is the time at which VG1 first reaches 90 % of its settled value. The start-up gate
* must have fallen near vss by the end, or its sink would take part of the PMOS diode's 50 uA.
meas tran vg1_settled find v(xamp.vg1) at=5.9u
let vg1_mark = 0.9 * vg1_settled
meas tran startup_s when v(xamp.vg1)=$&vg1_mark rise=1
meas tran startup_gate_v find v(xamp.xbias.startup) at=5.9u
let startup_us = startup_s * 1e6
let startup_gate_mv = 1000 * startup_gate_v
echo "startup_us = $&startup_us"
echo "startup_gate_mv = $&startup_gate_mv"

* LOOP GAIN
* Voltage injection, then current injection, combined by Middlebrook's double-injection formula.
op
alter @vprobe[acmag] = 1
ac dec 20 1e3 10e9
set voltage_run = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1e3 10e9
let tv = -{$voltage_run}.v(rd) / {$voltage_run}.v(rd_sense)
let iy = -i(vprobe)
let ti = (1 - iy) / iy
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac dc_gain_db find loop_db at=1e3
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_deg when loop_db=0 fall=1
let pm = 180 + phase_at_unity
echo "phase_margin_deg = $&pm"
echo "loop_gain_db = $&dc_gain_db"
echo "unity_gain_hz = $&unity_hz"

* CORE CURRENT AGAINST THE INDUCTOR DC RESISTANCE
* The replica's rppd copies stay as sized while the DC resistance of every core inductor is halved,
* then doubled, to show how far the core current depends on that estimate. These two are operating
* points, not start-ups: the transient above has shown the start-up, and the start-up branch leaves
* the loop no state without current.
alterparam ind_q10 rdc_scale=0.5
reset
op
let core_half_ma = 1000 * (i(l.xamp.xlsp.l1) + i(l.xamp.xlsn.l1))
echo "core_current_rdc_half_ma = $&core_half_ma"
alterparam ind_q10 rdc_scale=2
reset
op
let core_double_ma = 1000 * (i(l.xamp.xlsp.l1) + i(l.xamp.xlsn.l1))
echo "core_current_rdc_double_ma = $&core_double_ma"
.endc
.end
