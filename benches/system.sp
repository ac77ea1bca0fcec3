itabi-lna whole macro with its self-test logic, good and no-RF tester sequences in one transient
.include lna_fixtures.spice
.include ../cells/itabi_lna.spice
.include ../cells/lna_rf.spice
.include ../cells/lna_logic.spice
.include ../cells/logic_buffers.spice
.include ../cells/ind_q10.spice
.include system_tester.spice

* SEQUENCES
* Each reset falls 5 ns after the previous sequence's bits are read. The third sequence runs only
* with edge_sequence = 1, at the tone window's low edge.
.param edge_sequence = 0
.param edge_dbm = -26
.param base_no_rf = {sequence}
.param base_edge = {2 * sequence}
.param emf_edge = {sqrt(800 * pow(10, edge_dbm / 10) * 1m) / 2}
.csparam base_no_rf = {base_no_rf}
.csparam base_edge = {base_edge}
.csparam edge_sequence = {edge_sequence}
.csparam edge_dbm = {edge_dbm}
vrst rst_src 0 pwl(0 0 10n 0 {10n + 100p} {vddd}
+ {read_bits + 5n} {vddd} {read_bits + 5n + 100p} 0
+ {base_no_rf + 10n} 0 {base_no_rf + 10n + 100p} {vddd}
+ {base_no_rf + read_bits + 5n} {vddd} {base_no_rf + read_bits + 5n + 100p} 0
+ {base_edge + 10n} 0 {base_edge + 10n + 100p} {vddd})
venv env 0 pwl(0 0 {rf_on} 0 {rf_on + gate_edge} {emf_side} {rf_off} {emf_side} {rf_off + gate_edge} 0
+ {base_edge + rf_on} 0 {base_edge + rf_on + gate_edge} {emf_edge}
+ {base_edge + rf_off} {emf_edge} {base_edge + rf_off + gate_edge} 0)

.control
set num_threads=1

* TIME STEP
* Any XSPICE device makes ngspice cut trtol from 7 to 1, which takes seven times the steps
* while the carrier runs. xtrtol sets it to 14: against 7, on the extracted cells at tt, this
* took 26 % fewer steps through the first burst and read VH - V0 on the hold node 1.5 % lower
* (20.81 against 21.13 mV), and xtrtol 28 read it 4.9 % lower. Trapezoidal
* integration takes 40 % fewer steps than gear through the RF bursts, and the detector
* levels and comparator inputs agree with a gear run within 2 %. Steps outside the bursts
* are bounded by tmax alone. The default sparse solver stays: KLU was about 25 % faster, but
* with the core extracted it found no operating point at ss with bcs passives at -20 C.
set xtrtol=14
option method=trap
save v(test_pass) v(test_done) v(xdut.xrf.det_hold) v(xdut.xrf.cmp_p) v(xdut.xrf.cmp_n) v(vddd)
let t_stop = base_no_rf + read_bits + 1n + edge_sequence * sequence
tran 10p $&t_stop 0 500p
rusage time tranpoints accept rejected

* READ TIMES
* Levels are averaged over 3 ns ending 1 ns before the strobe that holds them, and the comparator
* inputs are read 1 ns before cmp_clk rises, where the share has settled.
let zero_from = strobe_1 + period - 4n
let high_from = strobe_1 + 2 * period - 4n
let low_from = strobe_1 + 3 * period - 4n
let compare_at = strobe_1 + 3 * period + compare / 2 - 1n
let read_no_rf = base_no_rf + read_bits
let compare_no_rf = base_no_rf + compare_at
let read_edge = base_edge + read_bits

* RESULTS
* Each bit is read after test_done has risen, at the logic threshold.
let half = mean(v(vddd)) / 2
meas tran done_good find v(test_done) at=$&read_bits
meas tran done_no_rf find v(test_done) at=$&read_no_rf
meas tran bit_good find v(test_pass) at=$&read_bits
meas tran bit_no_rf find v(test_pass) at=$&read_no_rf
let pass_good = bit_good gt half
let pass_no_rf = bit_no_rf gt half
let all_done = (done_good gt half) * (done_no_rf gt half)
let selftest_pass = all_done * pass_good * (1 - pass_no_rf)

* COMPARATOR INPUTS
meas tran cp_good find v(xdut.xrf.cmp_p) at=$&compare_at
meas tran cn_good find v(xdut.xrf.cmp_n) at=$&compare_at
meas tran cp_no_rf find v(xdut.xrf.cmp_p) at=$&compare_no_rf
meas tran cn_no_rf find v(xdut.xrf.cmp_n) at=$&compare_no_rf
let margin_good_mv = (cp_good - cn_good) * 1000
let margin_no_rf_mv = (cp_no_rf - cn_no_rf) * 1000

* DETECTOR LEVELS
* Read on the hold node, which the self-test samples. decision_good_mv is the held difference
* (VH + V0)/2 - VL that the comparator's skew must stay below.
let zero_to = zero_from + 3n
let high_to = high_from + 3n
let low_to = low_from + 3n
meas tran v0_good avg v(xdut.xrf.det_hold) from=$&zero_from to=$&zero_to
meas tran vh_good avg v(xdut.xrf.det_hold) from=$&high_from to=$&high_to
meas tran vl_good avg v(xdut.xrf.det_hold) from=$&low_from to=$&low_to
let high_good_mv = (vh_good - v0_good) * 1000
let low_good_mv = (vl_good - v0_good) * 1000
let decision_good_mv = high_good_mv / 2 - low_good_mv

* PAD SETTLING
* test_done of the first sequence into the tester channel, against 50 % and 90 % of vddd after
* the strobe 5 edge. test_pass has the same driver and load.
let ninety = 1.8 * half
let settle_from = strobe_5 - 1n
meas tran done_half when v(test_done)=$&half rise=1 td=$&settle_from
meas tran done_ninety when v(test_done)=$&ninety rise=1 td=$&settle_from
let pad_half_ns = (done_half - strobe_5) * 1e9
let pad_settle_ns = (done_ninety - strobe_5) * 1e9

* LOW EDGE OF THE TONE WINDOW
* The same pass bit and held difference in the third sequence.
if edge_sequence eq 1
  meas tran done_edge find v(test_done) at=$&read_edge
  meas tran bit_edge find v(test_pass) at=$&read_edge
  let edge_pass = (done_edge gt half) * (bit_edge gt half)
  let edge_zero_from = base_edge + zero_from
  let edge_zero_to = base_edge + zero_to
  let edge_high_from = base_edge + high_from
  let edge_high_to = base_edge + high_to
  let edge_low_from = base_edge + low_from
  let edge_low_to = base_edge + low_to
  meas tran v0_edge avg v(xdut.xrf.det_hold) from=$&edge_zero_from to=$&edge_zero_to
  meas tran vh_edge avg v(xdut.xrf.det_hold) from=$&edge_high_from to=$&edge_high_to
  meas tran vl_edge avg v(xdut.xrf.det_hold) from=$&edge_low_from to=$&edge_low_to
  let decision_edge_mv = ((vh_edge - v0_edge) / 2 - (vl_edge - v0_edge)) * 1000
  echo "decision_edge_mv = $&decision_edge_mv"
  echo "edge_pass = $&edge_pass"
end

echo "pad_half_ns = $&pad_half_ns"
echo "pad_settle_ns = $&pad_settle_ns"
echo "pass_good = $&pass_good"
echo "pass_no_rf = $&pass_no_rf"
echo "margin_good_mv = $&margin_good_mv"
echo "margin_no_rf_mv = $&margin_no_rf_mv"
echo "high_good_mv = $&high_good_mv"
echo "low_good_mv = $&low_good_mv"
echo "decision_good_mv = $&decision_good_mv"
echo "selftest_pass = $&selftest_pass"
.endc
.end
