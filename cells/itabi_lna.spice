.subckt itabi_lna rf_inp rf_inn rf_outp rf_outn gain_high test_en strobe rst_n test_pass test_done
+ det_out det_ref iref vdd vddd vss

* ANALOG PART
xrf rf_inp rf_inn rf_outp rf_outn gain_hi det_out det_ref iref trk_zero trk_zero_b trk_high trk_high_b
+ trk_low trk_low_b share share_b cmp_clk cmp_q vdd vddd vss lna_rf

* SELF-TEST LOGIC
xlogic gain_high test_en strobe rst_n cmp_q gain_hi trk_zero trk_zero_b trk_high trk_high_b
+ trk_low trk_low_b share share_b cmp_clk test_pass test_done vdd vddd vss lna_logic

* WIRE LOADS
* Estimates at about 0.2 fF/um for Metal3 to Metal5 over substrate, with the route length in brackets.
* The logic sits beside the holds and the comparator, and its pins face the test pads.
cwgain gain_hi vss 15f        $ logic to the switch driver beside the M2 drains (75 um)
cwtz trk_zero vss 10f         $ logic to the hold switches (50 um)
cwtzb trk_zero_b vss 10f
cwth trk_high vss 10f
cwthb trk_high_b vss 10f
cwtl trk_low vss 10f
cwtlb trk_low_b vss 10f
cwsh share vss 10f
cwshb share_b vss 10f
cwclk cmp_clk vss 10f         $ logic to the comparator (50 um)
cwq cmp_q vss 5f              $ comparator to the logic (25 um)
cwgh gain_high vss 40f        $ pad to the logic (200 um)
cwten test_en vss 40f
cwstb strobe vss 40f
cwrst rst_n vss 40f
cwpass test_pass vss 40f      $ logic to the pad (200 um)
cwdone test_done vss 40f
.ends itabi_lna
