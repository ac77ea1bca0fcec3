itabi-lna whole macro with its self-test logic, equal-level tester sequence
.include lna_fixtures.spice
.include ../cells/itabi_lna.spice
.include ../cells/lna_rf.spice
.include ../cells/lna_logic.spice
.include ../cells/logic_buffers.spice
.include ../cells/ind_q10.spice
.include system_tester.spice

* SEQUENCE
* The tester raises its tone 2 ns after strobe 3, once the gain is low, by the gain step that the
* detector reads at this corner, so VL comes out equal to VH, as a dead gain switch would give.
* A step_db of 0 takes the raise from the corner table in the control section.
.param step_db = 0
.param emf_boost = {emf_side * pow(10, step_db / 20)}
.csparam supply = {vdd}
.csparam step_db = {step_db}
vrst rst_src 0 pwl(0 0 10n 0 {10n + 100p} {vddd})
venv env 0 pwl(0 0 {rf_on} 0 {rf_on + gate_edge} {emf_side}
+ {rf_boost} {emf_side} {rf_boost + gate_edge} {emf_boost}
+ {rf_off} {emf_boost} {rf_off + gate_edge} 0)

.control
set num_threads=1

* TONE RAISE
* Raises in dB from the equal-level runs at each corner, which is told by its supply and
* temperature. Any other pair leaves the raise unset, so the run stops and prints no figure.
let celsius = $temp
let raise = step_db
if raise eq 0
  if (abs(supply - 1.2) lt 1m) * (abs(celsius - 27) lt 0.5)
    let raise = 7.9
  end
  if (abs(supply - 1.08) lt 1m) * (abs(celsius + 20) lt 0.5)
    let raise = 8.32
  end
  if (abs(supply - 1.08) lt 1m) * (abs(celsius - 85) lt 0.5)
    let raise = 7.66
  end
  if (abs(supply - 1.32) lt 1m) * (abs(celsius + 20) lt 0.5)
    let raise = 8.38
  end
end
if raise eq 0
  echo "error: no tone raise for $&supply V and $&celsius C"
  quit 1
end
alterparam step_db = $&raise
reset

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
let equal_level_db = 10 * log10(low_equal_mv / high_equal_mv)

echo "margin_equal_mv = $&margin_equal_mv"
echo "high_equal_mv = $&high_equal_mv"
echo "low_equal_mv = $&low_equal_mv"
echo "raise_db = $&raise"
echo "equal_level_db = $&equal_level_db"
echo "equal_level_fail = $&equal_level_fail"
.endc
.end
