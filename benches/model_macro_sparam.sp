itabi-lna S-parameters at the macro's own pins, both gain states, for the model fit
.include lna_fixtures.spice
.include ../cells/lna_rf.spice
.include ../cells/ind_q10.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref vdd iref 50u
riref vdd iref 1meg

* CONTROLS
vgain gain 0 {vddd}
rgain gain gain_hi 1k
xrest trk_zero trk_zero_b trk_high trk_high_b trk_low trk_low_b share share_b cmp_clk vddd 0 holds_tracking

* PORTS 1 TO 4 ON THE PINS
* No bondwire, pad or mixer load, so that the fit sees the macro alone.
v1 rf_inp 0 dc 0 ac 1 portnum 1 z0 50
v2 rf_inn 0 dc 0 ac 0 portnum 2 z0 50
v3 rf_outp 0 dc 0 ac 0 portnum 3 z0 50
v4 rf_outn 0 dc 0 ac 0 portnum 4 z0 50

* TESTER DC CHANNELS ON THE DETECTOR PADS
xtester1 det_out 0 tester_dc
xtester2 det_ref 0 tester_dc

xdut rf_inp rf_inn rf_outp rf_outn gain_hi det_out det_ref iref trk_zero trk_zero_b trk_high trk_high_b
+ trk_low trk_low_b share share_b cmp_clk cmp_q vdd vddd 0 lna_rf

.control
set num_threads=1
set filetype=ascii
op
let supply_ma = -i(vdd)*1000
echo "supply_ma = $&supply_ma"
sp lin 321 4e9 8e9
write macro_high.raw frequency s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
alter vgain dc=0
sp lin 321 4e9 8e9
write macro_low.raw frequency s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
