* TESTER SEQUENCE
* A sequence opens with a reset pulse, and strobe 1 rises 20 ns after its base time. Strobes 1 to
* 4 come every 25 ns. The tone comes on 2 ns after strobe 2, so V0 is held with the RF off, and
* goes off 2 ns after strobe 4, once VL is held. test_pass is read half a period after strobe 5.
* Strobe 5 comes 40 ns after strobe 4. The comparator takes up to 12.8 ns to decide at the slow
* corners, and with 25 ns there cmp_q rose 0.7 ns after strobe 5 at ss_cold.
.param period = 25n
.param compare = 40n
.param strobe_1 = 20n
.param strobe_4 = {strobe_1 + 3 * period}
.param strobe_5 = {strobe_4 + compare}
.param sequence = {strobe_5 + period}
.param rf_on = {strobe_1 + period + 2n}
.param rf_boost = {strobe_1 + 2 * period + 2n}
.param rf_off = {strobe_4 + 2n}
.param read_bits = {strobe_5 + period / 2}
.param edge = 100p
.param gate_edge = 1n
.csparam period = {period}
.csparam compare = {compare}
.csparam strobe_1 = {strobe_1}
.csparam read_bits = {read_bits}
.csparam strobe_5 = {strobe_5}
.csparam sequence = {sequence}

* TONE
* -25 dBm available from the 100-ohm differential source is 50.3 mV of differential EMF, or
* 25.1 mV peak on each 50-ohm side in antiphase.
.param f_rf = 5.775g
.param tone_dbm = -25
.param emf_side = {sqrt(800 * pow(10, tone_dbm / 10) * 1m) / 2}
.csparam tone_dbm = {tone_dbm}

* STEP HINTS
* The comparator's latch regenerates within about 13 ns of cmp_clk. With the 500 ps step limit and
* xtrtol 14 the trapezoidal rule once lost convergence there (timestep too small at 125.2 ns, ff,
* 85 C, 1.08 V, mismatch sample 7). The corners of this source, 1 ns apart from cmp_clk to strobe 5
* in each of up to three sequences, are breakpoints that shorten the steps through the decision.
.param hint = {strobe_4 + compare / 2}
vhint hint_src 0 pwl(0 0
+ {hint + 0n} 0 {hint + 1n} 1 {hint + 2n} 0 {hint + 3n} 1 {hint + 4n} 0 {hint + 5n} 1 {hint + 6n} 0
+ {hint + 7n} 1 {hint + 8n} 0 {hint + 9n} 1 {hint + 10n} 0 {hint + 11n} 1 {hint + 12n} 0 {hint + 13n} 1
+ {hint + 14n} 0 {hint + 15n} 1 {hint + 16n} 0 {hint + 17n} 1 {hint + 18n} 0 {hint + 19n} 1 {hint + 20n} 0
+ {hint + sequence + 0n} 0 {hint + sequence + 1n} 1 {hint + sequence + 2n} 0 {hint + sequence + 3n} 1 {hint + sequence + 4n} 0 {hint + sequence + 5n} 1 {hint + sequence + 6n} 0
+ {hint + sequence + 7n} 1 {hint + sequence + 8n} 0 {hint + sequence + 9n} 1 {hint + sequence + 10n} 0 {hint + sequence + 11n} 1 {hint + sequence + 12n} 0 {hint + sequence + 13n} 1
+ {hint + sequence + 14n} 0 {hint + sequence + 15n} 1 {hint + sequence + 16n} 0 {hint + sequence + 17n} 1 {hint + sequence + 18n} 0 {hint + sequence + 19n} 1 {hint + sequence + 20n} 0
+ {hint + 2 * sequence + 0n} 0 {hint + 2 * sequence + 1n} 1 {hint + 2 * sequence + 2n} 0 {hint + 2 * sequence + 3n} 1 {hint + 2 * sequence + 4n} 0 {hint + 2 * sequence + 5n} 1 {hint + 2 * sequence + 6n} 0
+ {hint + 2 * sequence + 7n} 1 {hint + 2 * sequence + 8n} 0 {hint + 2 * sequence + 9n} 1 {hint + 2 * sequence + 10n} 0 {hint + 2 * sequence + 11n} 1 {hint + 2 * sequence + 12n} 0 {hint + 2 * sequence + 13n} 1
+ {hint + 2 * sequence + 14n} 0 {hint + 2 * sequence + 15n} 1 {hint + 2 * sequence + 16n} 0 {hint + 2 * sequence + 17n} 1 {hint + 2 * sequence + 18n} 0 {hint + 2 * sequence + 19n} 1 {hint + 2 * sequence + 20n} 0)
rhint hint_src 0 1meg

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref vdd iref 50u
riref vdd iref 1meg

* TESTER PINS
* Every digital pin comes from a 50-ohm driver with 100 ps edges.
* The strobe pattern repeats every sequence.
vstrobe strobe_src 0 pwl(0 0
+ {strobe_1} 0 {strobe_1 + edge} {vddd} {strobe_1 + period / 2} {vddd} {strobe_1 + period / 2 + edge} 0
+ {strobe_1 + period} 0 {strobe_1 + period + edge} {vddd}
+ {strobe_1 + 1.5 * period} {vddd} {strobe_1 + 1.5 * period + edge} 0
+ {strobe_1 + 2 * period} 0 {strobe_1 + 2 * period + edge} {vddd}
+ {strobe_1 + 2.5 * period} {vddd} {strobe_1 + 2.5 * period + edge} 0
+ {strobe_4} 0 {strobe_4 + edge} {vddd} {strobe_4 + compare / 2} {vddd} {strobe_4 + compare / 2 + edge} 0
+ {strobe_5} 0 {strobe_5 + edge} {vddd} {strobe_5 + period / 2} {vddd} {strobe_5 + period / 2 + edge} 0
+ {sequence} 0) r=0
rstrobe strobe_src strobe 50
rrst rst_src rst_n 50
vten ten_src 0 {vddd}
rten ten_src test_en 50
vgain gain_src 0 {vddd}
rgain gain_src gain_high 50

* RF SOURCE
* venv is the tester's gate, in volts of EMF on each side.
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
xtester3 test_pass 0 tester_dc
xtester4 test_done 0 tester_dc
xpad5 det_out vdd 0 rf_pad
xtester1 det_out 0 tester_dc
xpad6 det_ref vdd 0 rf_pad
xtester2 det_ref 0 tester_dc

xdut rf_inp rf_inn rf_outp rf_outn gain_high test_en strobe rst_n test_pass test_done
+ det_out det_ref iref vdd vddd 0 itabi_lna
