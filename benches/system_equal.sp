itabi-lna whole macro with its self-test logic, equal-level tester sequence
.include lna_fixtures.spice
.include ../cells/itabi_lna.spice
.include ../cells/lna_rf.spice
.include ../cells/lna_logic.spice
.include ../cells/logic_buffers.spice
.include ../cells/ind_q10.spice
.include system_tester.spice

* SEQUENCE
* The tester raises its tone by the first-cut tt gain step of 9.3 dB 2 ns after strobe 3, once
* the gain is low, which gives VL about equal to VH, as a dead gain switch would.
.param step_db = 9.3
.param emf_boost = {emf_side * pow(10, step_db / 20)}
vrst rst_src 0 pwl(0 0 10n 0 {10n + 100p} {vddd})
venv env 0 pwl(0 0 {rf_on} 0 {rf_on + gate_edge} {emf_side}
+ {rf_boost} {emf_side} {rf_boost + gate_edge} {emf_boost}
+ {rf_off} {emf_boost} {rf_off + gate_edge} 0)

.control
set num_threads=1

* TIME STEP
* As in the system bench.
set xtrtol=14
option method=trap
save v(test_pass) v(test_done) v(xdut.xrf.det_hold) v(xdut.xrf.cmp_p) v(xdut.xrf.cmp_n) v(vddd)
let t_stop = read_bits + 1n
tran 10p $&t_stop 0 500p
rusage time tranpoints accept rejected

* READ TIMES
let zero_from = strobe_1 + period - 4n
let high_from = strobe_1 + 2 * period - 4n
let low_from = strobe_1 + 3 * period - 4n
let compare_at = strobe_1 + 3 * period + compare / 2 - 1n
let zero_to = zero_from + 3n
let high_to = high_from + 3n
let low_to = low_from + 3n

* RESULTS
let half = mean(v(vddd)) / 2
meas tran done_equal find v(test_done) at=$&read_bits
meas tran bit_equal find v(test_pass) at=$&read_bits
let equal_level_fail = (done_equal gt half) * (1 - (bit_equal gt half))

meas tran cp_equal find v(xdut.xrf.cmp_p) at=$&compare_at
meas tran cn_equal find v(xdut.xrf.cmp_n) at=$&compare_at
let margin_equal_mv = (cp_equal - cn_equal) * 1000

meas tran v0_equal avg v(xdut.xrf.det_hold) from=$&zero_from to=$&zero_to
meas tran vh_equal avg v(xdut.xrf.det_hold) from=$&high_from to=$&high_to
meas tran vl_equal avg v(xdut.xrf.det_hold) from=$&low_from to=$&low_to
let high_equal_mv = (vh_equal - v0_equal) * 1000
let low_equal_mv = (vl_equal - v0_equal) * 1000

echo "margin_equal_mv = $&margin_equal_mv"
echo "high_equal_mv = $&high_equal_mv"
echo "low_equal_mv = $&low_equal_mv"
echo "equal_level_fail = $&equal_level_fail"
.endc
.end
