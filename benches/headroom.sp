itabi-lna headroom of the four stacked core devices, high gain, settled transient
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

* RF TERMINATIONS
* 50 ohm sources through bondwire and pad, outputs into their pads, mixer loads and 50 ohm.
rsp sp 0 50
rsn sn 0 50
xbw1 sp rf_inp bondwire
xbw2 sn rf_inn bondwire
xpad1 rf_inp vdd 0 rf_pad
xpad2 rf_inn vdd 0 rf_pad
xpad3 rf_outp vdd 0 rf_pad
xpad4 rf_outn vdd 0 rf_pad
xmix1 rf_outp vdd 0 mixer_load
xmix2 rf_outn vdd 0 mixer_load
rlp rf_outp 0 50
rln rf_outn 0 50

* TESTER DC CHANNELS ON THE DETECTOR PADS
xtester1 det_out 0 tester_dc
xtester2 det_ref 0 tester_dc

xdut rf_inp rf_inn rf_outp rf_outn gain_hi det_out det_ref iref trk_zero trk_zero_b trk_high trk_high_b
+ trk_low trk_low_b share share_b cmp_clk cmp_q vdd vddd 0 lna_rf

.save v(xdut.xamp.d1p) v(xdut.xamp.s1p) v(xdut.xamp.src2p) v(xdut.xamp.d2p) v(xdut.xamp.d1n) v(xdut.xamp.s1n) v(xdut.xamp.src2n) v(xdut.xamp.d2n)
* Vdsat comes from the first two-finger instance of each device, which draws its own mismatch.
.save @n.xdut.xamp.xcore.xm1p_01.nsg13_lv_nmos[vdss] @n.xdut.xamp.xcore.xm1n_01.nsg13_lv_nmos[vdss]
.save @n.xdut.xamp.xcore.xm2p_01.nsg13_lv_nmos[vdss] @n.xdut.xamp.xcore.xm2n_01.nsg13_lv_nmos[vdss]

.control
set num_threads=1
tran 5n 2u
let m1p = 1000 * (v(xdut.xamp.d1p) - v(xdut.xamp.s1p) - @n.xdut.xamp.xcore.xm1p_01.nsg13_lv_nmos[vdss])
let m1n = 1000 * (v(xdut.xamp.d1n) - v(xdut.xamp.s1n) - @n.xdut.xamp.xcore.xm1n_01.nsg13_lv_nmos[vdss])
let m2p = 1000 * (v(xdut.xamp.d2p) - v(xdut.xamp.src2p) - @n.xdut.xamp.xcore.xm2p_01.nsg13_lv_nmos[vdss])
let m2n = 1000 * (v(xdut.xamp.d2n) - v(xdut.xamp.src2n) - @n.xdut.xamp.xcore.xm2n_01.nsg13_lv_nmos[vdss])
meas tran m1p_margin_mv avg m1p from=1.8u to=2u
meas tran m1n_margin_mv avg m1n from=1.8u to=2u
meas tran m2p_margin_mv avg m2p from=1.8u to=2u
meas tran m2n_margin_mv avg m2n from=1.8u to=2u
let worst = min(min(m1p_margin_mv, m1n_margin_mv), min(m2p_margin_mv, m2n_margin_mv))
echo "vds_margin_mv = $&worst"
meas tran d1_v avg v(xdut.xamp.d1p) from=1.8u to=2u
meas tran src2_v avg v(xdut.xamp.src2p) from=1.8u to=2u
meas tran d2_v avg v(xdut.xamp.d2p) from=1.8u to=2u
.endc
.end
