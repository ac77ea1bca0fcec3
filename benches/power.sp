itabi-lna supply power, idle in the high-gain state with the self-test off
.include lna_fixtures.spice
.include ../cells/itabi_lna.spice
.include ../cells/lna_rf.spice
.include ../cells/lna_logic.spice
.include ../cells/logic_buffers.spice
.include ../cells/ind_q10.spice

* SUPPLIES AND REFERENCE
* The fixtures have their own supply so that vdd carries the macro alone. The reference
* current is drawn from vdd, so its 50 uA counts as the macro's.
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vfix vdd_fix 0 {vdd}
iref vdd iref 50u
riref vdd iref 1meg

* TESTER PINS
vstrobe strobe_src 0 0
rstrobe strobe_src strobe 50
vrst rst_src 0 {vddd}
rrst rst_src rst_n 50
vten ten_src 0 0
rten ten_src test_en 50
vgain gain_src 0 {vddd}
rgain gain_src gain_high 50

* RF PORTS, NO SIGNAL
rsp p1 0 50
rsn p2 0 50
xbw1 p1 rf_inp bondwire
xbw2 p2 rf_inn bondwire
xpad1 rf_inp vdd_fix 0 rf_pad
xpad2 rf_inn vdd_fix 0 rf_pad
rl1 rf_outp 0 50
rl2 rf_outn 0 50
xpad3 rf_outp vdd_fix 0 rf_pad
xpad4 rf_outn vdd_fix 0 rf_pad
xmix1 rf_outp vdd_fix 0 mixer_load
xmix2 rf_outn vdd_fix 0 mixer_load

* TESTER LOADS
xtester3 test_pass 0 tester_dc
xtester4 test_done 0 tester_dc
xpad5 det_out vdd_fix 0 rf_pad
xtester1 det_out 0 tester_dc
xpad6 det_ref vdd_fix 0 rf_pad
xtester2 det_ref 0 tester_dc

xdut rf_inp rf_inn rf_outp rf_outn gain_high test_en strobe rst_n test_pass test_done
+ det_out det_ref iref vdd vddd 0 itabi_lna

.control
set num_threads=1
set xtrtol=7
save i(vdd) i(vddd) v(vdd) v(vddd)
tran 1n 400n 0 1n

* SETTLED LAST STRETCH
meas tran idd avg i(vdd) from=300n to=400n
meas tran iddd avg i(vddd) from=300n to=400n
meas tran udd avg v(vdd) from=300n to=400n
meas tran uddd avg v(vddd) from=300n to=400n
let vdd_ma = -idd * 1000
let vddd_ua = -iddd * 1e6
let supply_mw = -(idd * udd + iddd * uddd) * 1000
echo "vdd_ma = $&vdd_ma"
echo "vddd_ua = $&vddd_ua"
echo "supply_mw = $&supply_mw"
.endc
.end
