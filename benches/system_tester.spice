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
