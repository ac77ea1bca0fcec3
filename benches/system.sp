itabi-lna whole macro with its self-test logic, three tester sequences in one transient
.include lna_fixtures.spice
.include ../cells/itabi_lna.spice
.include ../cells/lna_rf.spice
.include ../cells/lna_logic.spice
.include ../cells/logic_buffers.spice
.include ../cells/ind_q10.spice

* TESTER SEQUENCE
* Strobe period 40 ns. Each sequence takes six strobe periods from its base time and opens
* with a reset pulse. Strobes 1 to 5 rise at base + 20 ns to base + 180 ns, and test_pass is
* read at base + 200 ns (200, 440 and 680 ns in the control block). The tone comes on 2 ns
* after strobe 2, so V0 is held with the RF off, and goes off 2 ns after strobe 4, once VL
* is held.
.param period = 40n
.param base_good = 0
.param base_no_rf = 240n
.param base_equal = 480n
.param rf_on = 62n
.param rf_boost = 102n
.param rf_off = 142n
.param gate_edge = 1n

* TONE
* -25 dBm available from the 100-ohm differential source is 50.3 mV of differential EMF, or
* 25.1 mV peak on each 50-ohm side in antiphase. The third sequence raises the tone by the
* nominal tt gain step 2 ns after strobe 3, once the gain is low, which gives VL about equal
* to VH, as a dead gain switch would.
.param f_rf = 5.775g
.param emf_side = {sqrt(800 * pow(10, -2.5) * 1m) / 2}
.param step_db = 9.3
.param emf_boost = {emf_side * pow(10, step_db / 20)}

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref vdd iref 50u
riref vdd iref 1meg

* TESTER PINS
* Every digital pin comes from a 50-ohm driver with 100 ps edges.
vstrobe strobe_src 0 pulse(0 {vddd} 20n 100p 100p {period / 2 - 100p} {period})
rstrobe strobe_src strobe 50
vrst rst_src 0 pwl(0 0 10n 0 {10n + 100p} {vddd}
+ {base_no_rf - 35n} {vddd} {base_no_rf - 35n + 100p} 0 {base_no_rf + 10n} 0 {base_no_rf + 10n + 100p} {vddd}
+ {base_equal - 35n} {vddd} {base_equal - 35n + 100p} 0 {base_equal + 10n} 0 {base_equal + 10n + 100p} {vddd})
rrst rst_src rst_n 50
vten ten_src 0 {vddd}
rten ten_src test_en 50
vgain gain_src 0 {vddd}
rgain gain_src gain_high 50

* RF SOURCE
* venv is the tester's gate, in volts of EMF on each side.
venv env 0 pwl(0 0
+ {base_good + rf_on} 0 {base_good + rf_on + gate_edge} {emf_side}
+ {base_good + rf_off} {emf_side} {base_good + rf_off + gate_edge} 0
+ {base_equal + rf_on} 0 {base_equal + rf_on + gate_edge} {emf_side}
+ {base_equal + rf_boost} {emf_side} {base_equal + rf_boost + gate_edge} {emf_boost}
+ {base_equal + rf_off} {emf_boost} {base_equal + rf_off + gate_edge} 0)
bsrcp sp 0 v = v(env) * sin(2 * pi * f_rf * time)
bsrcn sn 0 v = -v(env) * sin(2 * pi * f_rf * time)
rsp sp p1 50
rsn sn p2 50
xbw1 p1 rf_inp bondwire
xbw2 p2 rf_inn bondwire
xpad1 rf_inp vdd 0 rf_pad
xpad2 rf_inn vdd 0 rf_pad

* OUTPUT LOADS
rl1 rf_outp 0 50
rl2 rf_outn 0 50
xpad3 rf_outp vdd 0 rf_pad
xpad4 rf_outn vdd 0 rf_pad
xmix1 rf_outp vdd 0 mixer_load
xmix2 rf_outn vdd 0 mixer_load

* TESTER LOADS
cpass test_pass 0 1p
cdone test_done 0 1p
xpad5 det_out vdd 0 rf_pad
xtester1 det_out 0 tester_dc
xpad6 det_ref vdd 0 rf_pad
xtester2 det_ref 0 tester_dc

xdut rf_inp rf_inn rf_outp rf_outn gain_high test_en strobe rst_n test_pass test_done
+ det_out det_ref iref vdd vddd 0 itabi_lna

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
tran 10p 690n 0 500p
rusage time tranpoints accept rejected

* RESULTS
* Each bit is read after test_done has risen, at the logic threshold.
let half = mean(v(vddd)) / 2
meas tran done_good find v(test_done) at=200n
meas tran done_no_rf find v(test_done) at=440n
meas tran done_equal find v(test_done) at=680n
meas tran bit_good find v(test_pass) at=200n
meas tran bit_no_rf find v(test_pass) at=440n
meas tran bit_equal find v(test_pass) at=680n
let pass_good = bit_good gt half
let pass_no_rf = bit_no_rf gt half
let pass_equal = bit_equal gt half
let all_done = (done_good gt half) * (done_no_rf gt half) * (done_equal gt half)
let selftest_pass = all_done * pass_good * (1 - pass_no_rf) * (1 - pass_equal)

* COMPARATOR INPUTS
* cmp_p - cmp_n just before cmp_clk rises, where the share has settled.
meas tran cp_good find v(xdut.xrf.cmp_p) at=159n
meas tran cn_good find v(xdut.xrf.cmp_n) at=159n
meas tran cp_no_rf find v(xdut.xrf.cmp_p) at=399n
meas tran cn_no_rf find v(xdut.xrf.cmp_n) at=399n
meas tran cp_equal find v(xdut.xrf.cmp_p) at=639n
meas tran cn_equal find v(xdut.xrf.cmp_n) at=639n
let margin_good_mv = (cp_good - cn_good) * 1000
let margin_no_rf_mv = (cp_no_rf - cn_no_rf) * 1000
let margin_equal_mv = (cp_equal - cn_equal) * 1000

* DETECTOR LEVELS
* Read on the hold node, which the self-test samples. decision_good_mv is the held difference
* (VH + V0)/2 - VL that the comparator's skew must stay below.
meas tran v0_good avg v(xdut.xrf.det_hold) from=56n to=59n
meas tran vh_good avg v(xdut.xrf.det_hold) from=96n to=99n
meas tran vl_good avg v(xdut.xrf.det_hold) from=136n to=139n
meas tran vh_equal avg v(xdut.xrf.det_hold) from=576n to=579n
meas tran vl_equal avg v(xdut.xrf.det_hold) from=616n to=619n
meas tran v0_equal avg v(xdut.xrf.det_hold) from=536n to=539n
let high_good_mv = (vh_good - v0_good) * 1000
let low_good_mv = (vl_good - v0_good) * 1000
let decision_good_mv = high_good_mv / 2 - low_good_mv
let high_equal_mv = (vh_equal - v0_equal) * 1000
let low_equal_mv = (vl_equal - v0_equal) * 1000

echo "pass_good = $&pass_good"
echo "pass_no_rf = $&pass_no_rf"
echo "pass_equal = $&pass_equal"
echo "margin_good_mv = $&margin_good_mv"
echo "margin_no_rf_mv = $&margin_no_rf_mv"
echo "margin_equal_mv = $&margin_equal_mv"
echo "high_good_mv = $&high_good_mv"
echo "low_good_mv = $&low_good_mv"
echo "decision_good_mv = $&decision_good_mv"
echo "high_equal_mv = $&high_equal_mv"
echo "low_equal_mv = $&low_equal_mv"
echo "selftest_pass = $&selftest_pass"
.endc
.end
