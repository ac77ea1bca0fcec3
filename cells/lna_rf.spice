.include lna_amp.spice
.include peak_detector.spice
.include track_hold.spice
.include latch_comparator.spice

.subckt lna_rf rf_inp rf_inn rf_outp rf_outn gain_hi det_out det_ref iref trk_zero trk_zero_b
+ trk_high trk_high_b trk_low trk_low_b share share_b cmp_clk cmp_q vdd vddd vss

* AMPLIFIER
* rd and rd_sense are one net here. They are separate pins so that the bias bench can break the loop there.
xamp rf_inp rf_inn rf_outp rf_outn gain_hi iref rd rd vdd vddd vss lna_amp

* DETECTOR AND SELF-TEST FRONT END
xdet rf_outp rf_outn det_hold det_out det_ref iref vdd vss peak_detector
xhold det_hold trk_zero trk_zero_b trk_high trk_high_b trk_low trk_low_b share share_b cmp_p cmp_n
+ vdd vss track_hold
xcmp cmp_p cmp_n cmp_clk cmp_q vdd vss latch_comparator

* WIRE LOADS
* Estimates at about 0.2 fF/um for Metal3 to Metal5 over substrate, with the route length in brackets.
cwinp rf_inp vss 20f      $ pad to C_in (100 um)
cwinn rf_inn vss 20f
cwoutp rf_outp vss 25f    $ C_out to pad and detector (120 um)
cwoutn rf_outn vss 25f
cwhold det_hold vss 20f   $ detector to holds (100 um)
cwdet det_out vss 40f     $ pad drivers to pads (200 um)
cwref det_ref vss 40f
cwcmp cmp_p vss 5f        $ holds to comparator (25 um)
cwcmn cmp_n vss 5f
.ends lna_rf
