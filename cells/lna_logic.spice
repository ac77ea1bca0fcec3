.subckt lna_logic gain_high test_en strobe rst_n cmp_q gain_hi trk_zero trk_zero_b trk_high trk_high_b
+ trk_low trk_low_b share share_b cmp_clk test_pass test_done vdd vddd vss

* PIN INPUTS
xin_gain gain_high gain_high_buf vddd vss logic_in_buf
xin_test test_en test_en_buf vddd vss logic_in_buf
xin_strobe strobe strobe_buf vddd vss logic_in_buf
xin_reset rst_n rst_n_buf vddd vss logic_in_buf

* COMPARATOR DECISION
* cmp_q swings to vdd, so it enters the vddd logic through a level shifter.
xshift_q cmp_q cmp_q_logic vdd vddd vss logic_level_shift

* INTO THE SEQUENCER
* Both thresholds sit at vddd/2, so the bridge never reports an unknown level
* and Icarus never sees an X edge on strobe.
aadc [%vd(strobe_buf vss) %vd(rst_n_buf vss) %vd(test_en_buf vss) %vd(gain_high_buf vss) %vd(cmp_q_logic vss)]
+ [d_strobe d_rst_n d_test_en d_gain_high d_cmp_q] logic_adc
.model logic_adc adc_bridge (in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p)

* SEQUENCER
* Input and output order follow the module ports.
aseq [d_strobe d_rst_n d_test_en d_gain_high d_cmp_q]
+ [d_gain_hi d_hold_zero d_hold_high d_hold_low d_share d_cmp_clk d_test_pass d_test_done] selftest_rtl
.model selftest_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/lna_selftest.vvp"] delay=100p

* OUT OF THE SEQUENCER
* The bridge levels are taken from vddd, so every corner drives the first
* driver stage rail to rail.
adac [d_gain_hi d_hold_zero d_hold_high d_hold_low d_share d_cmp_clk d_test_pass d_test_done]
+ [%vd(gain_hi_int vss) %vd(hold_zero_int vss) %vd(hold_high_int vss) %vd(hold_low_int vss)
+ %vd(share_int vss) %vd(cmp_clk_int vss) %vd(test_pass_int vss) %vd(test_done_int vss)] logic_dac
.model logic_dac dac_bridge (out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=80p t_fall=80p)

* DRIVERS
xdrv_gain gain_hi_int gain_hi vddd vss logic_drv
* The sequencer asserts the holds, so each pair drives the track line from its inverted output.
xdrv_zero hold_zero_int trk_zero_b trk_zero vddd vss logic_drv_pair
xdrv_high hold_high_int trk_high_b trk_high vddd vss logic_drv_pair
xdrv_low hold_low_int trk_low_b trk_low vddd vss logic_drv_pair
xdrv_share share_int share share_b vddd vss logic_drv_pair
xshift_clk cmp_clk_int cmp_clk_vdd vddd vdd vss logic_level_shift   ; the comparator runs on vdd
xdrv_clk cmp_clk_vdd cmp_clk vdd vss logic_drv_clk
xdrv_pass test_pass_int test_pass vddd vss logic_drv_pad
xdrv_done test_done_int test_done vddd vss logic_drv_pad
.ends lna_logic
