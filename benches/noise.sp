itabi-lna noise figure, differential 100-ohm source, both gain states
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

* DIFFERENTIAL SOURCE AND LOADS
* rs1 and rs2 are the 100-ohm source and make noise at the simulation temperature; the post script refers NF to 290 K.
* The 1 Mohm common-mode returns are noiseless so that they add nothing to the source.
vsig sa sb dc 0 ac 1
rs1 sa p1 50
rs2 sb p2 50
rcm1 sa 0 1meg noisy=0
rcm2 sb 0 1meg noisy=0
xbw1 p1 rf_inp bondwire
xbw2 p2 rf_inn bondwire
rl1 rf_outp 0 50
rl2 rf_outn 0 50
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
noise v(rf_outp,rf_outn) vsig lin 5 5.725e9 5.825e9
setplot noise1
write noise_high.raw frequency inoise_spectrum onoise_spectrum
alter vgain dc=0
noise v(rf_outp,rf_outn) vsig lin 5 5.725e9 5.825e9
setplot noise3
write noise_low.raw frequency inoise_spectrum onoise_spectrum
.endc
.end
