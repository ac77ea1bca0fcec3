* TESTER SEQUENCE
* A sequence takes six strobe periods from its base time and opens with a reset pulse. Strobe 1
* rises at base + 20 ns, and test_pass is read half a period after strobe 5. The tone comes on
* 2 ns after strobe 2, so V0 is held with the RF off, and goes off 2 ns after strobe 4, once VL
* is held. Each bench sets its own reset pulses and the tone's envelope.
.param period = 25n
.param strobe_1 = 20n
.param rf_on = {strobe_1 + period + 2n}
.param rf_boost = {strobe_1 + 2 * period + 2n}
.param rf_off = {strobe_1 + 3 * period + 2n}
.param read_bits = {strobe_1 + 4.5 * period}
.param gate_edge = 1n
.csparam period = {period}
.csparam strobe_1 = {strobe_1}
.csparam read_bits = {read_bits}

* TONE
* -25 dBm available from the 100-ohm differential source is 50.3 mV of differential EMF, or
* 25.1 mV peak on each 50-ohm side in antiphase.
.param f_rf = 5.775g
.param emf_side = {sqrt(800 * pow(10, -2.5) * 1m) / 2}

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref vdd iref 50u
riref vdd iref 1meg

* TESTER PINS
* Every digital pin comes from a 50-ohm driver with 100 ps edges.
vstrobe strobe_src 0 pulse(0 {vddd} {strobe_1} 100p 100p {period / 2 - 100p} {period})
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
cpass test_pass 0 1p
cdone test_done 0 1p
xpad5 det_out vdd 0 rf_pad
xtester1 det_out 0 tester_dc
xpad6 det_ref vdd 0 rf_pad
xtester2 det_ref 0 tester_dc

xdut rf_inp rf_inn rf_outp rf_outn gain_high test_en strobe rst_n test_pass test_done
+ det_out det_ref iref vdd vddd 0 itabi_lna
