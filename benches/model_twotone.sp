itabi-lna coherent two-tone transient, high gain
.include lna_fixtures.spice
.include ../cells/lna_rf.spice
.include ../cells/ind_q10.spice

* Each tone's open-circuit EMF across the 100-ohm source, sqrt(8 R P) of its available power.
* Every product of the two tones falls on the 50 MHz bins of the 20 ns record.
.param emf_low = 28.28m
.param emf_high = 28.28m
.param tone_low = 5.75g
.param tone_high = 5.8g

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref vdd iref 50u
riref vdd iref 1meg

* CONTROLS
vgain gain 0 {vddd}
rgain gain gain_hi 1k
xrest trk_zero trk_zero_b trk_high trk_high_b trk_low trk_low_b share share_b cmp_clk vddd 0 holds_tracking

* TWO-TONE SOURCE
vlp ep mp dc 0 sin(0 {emf_low/2} {tone_low})
vhp mp 0 dc 0 sin(0 {emf_high/2} {tone_high})
vln en mn dc 0 sin(0 {-emf_low/2} {tone_low})
vhn mn 0 dc 0 sin(0 {-emf_high/2} {tone_high})
rsp ep p1 50
rsn en p2 50
xbw1 p1 rf_inp bondwire
xbw2 p2 rf_inn bondwire
xpad1 rf_inp vdd 0 rf_pad
xpad2 rf_inn vdd 0 rf_pad

* OUTPUT LOADS
rlp rf_outp 0 50
rln rf_outn 0 50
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
save rf_outp rf_outn

* 20 ns to settle, then a 20 ns record of 2048 steps and one spare
* The step is held at tmax and trtol raised, so that error control never cuts it. Left to error
* control, the step followed the 50 MHz beat and modulated the gain at the IM3 offset. The bench
* writes its own control section with the same analysis.
option method=trap trtol=1e6
tran 9.765625p 40.009765625n 20n 9.765625p
rusage time
let out = v(rf_outp) - v(rf_outn)
write twotone.raw out
.endc
.end
