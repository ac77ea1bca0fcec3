itabi-lna S-parameters, four single-ended ports, both gain states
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

* PORTS 1 TO 4: RF_INP, RF_INN, RF_OUTP, RF_OUTN
* Inputs come through bondwire and pad. Outputs are probed at their pads, beside the next stage's input.
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 0 portnum 2 z0 50
v3 rf_outp 0 dc 0 ac 0 portnum 3 z0 50
v4 rf_outn 0 dc 0 ac 0 portnum 4 z0 50
xbw1 p1 rf_inp bondwire
xbw2 p2 rf_inn bondwire
xpad1 rf_inp vdd 0 rf_pad
xpad2 rf_inn vdd 0 rf_pad
xpad3 rf_outp vdd 0 rf_pad
xpad4 rf_outn vdd 0 rf_pad
xmix1 rf_outp vdd 0 mixer_load
xmix2 rf_outn vdd 0 mixer_load

* TESTER DC CHANNELS ON THE DETECTOR PADS
xtester1 det_out 0 tester_dc
xtester2 det_ref 0 tester_dc

xdut rf_inp rf_inn rf_outp rf_outn gain_hi det_out det_ref iref trk_zero trk_zero_b trk_high trk_high_b
+ trk_low trk_low_b share share_b cmp_clk cmp_q vdd vddd 0 lna_rf

.control
set num_threads=1
set filetype=ascii
sp lin 761 1e9 20e9
write sparam_high.raw frequency s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
alter vgain dc=0
sp lin 761 1e9 20e9
write sparam_low.raw frequency s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
