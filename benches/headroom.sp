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

.control
set num_threads=1

* VDSAT OF EVERY INSTANCE
* Each two-finger instance draws its own mismatch, so each device's margin is read against the
* largest Vdsat among its 29 instances, at the settled end of the run.
set instances = ( _01 _02 _03 _04 _05 _06 _07 _08 _09 _10 _11 _12 _13 _14 _15 _16 _17 _18 _19 _20 _21 _22 _23 _24 _25 _26 _27 _28 _29 )
foreach index $instances
  save @n.xdut.xamp.xcore.xm1p{$index}.nsg13_lv_nmos[vdss] @n.xdut.xamp.xcore.xm1n{$index}.nsg13_lv_nmos[vdss]
  save @n.xdut.xamp.xcore.xm2p{$index}.nsg13_lv_nmos[vdss] @n.xdut.xamp.xcore.xm2n{$index}.nsg13_lv_nmos[vdss]
end
tran 5n 2u

let last = length(time) - 1
let vdsat_m1p = 0
let vdsat_m1n = 0
let vdsat_m2p = 0
let vdsat_m2n = 0
foreach index $instances
  let vdsat_m1p = max(vdsat_m1p, @n.xdut.xamp.xcore.xm1p{$index}.nsg13_lv_nmos[vdss][last])
  let vdsat_m1n = max(vdsat_m1n, @n.xdut.xamp.xcore.xm1n{$index}.nsg13_lv_nmos[vdss][last])
  let vdsat_m2p = max(vdsat_m2p, @n.xdut.xamp.xcore.xm2p{$index}.nsg13_lv_nmos[vdss][last])
  let vdsat_m2n = max(vdsat_m2n, @n.xdut.xamp.xcore.xm2n{$index}.nsg13_lv_nmos[vdss][last])
end
let m1p_margin_mv = 1000 * (v(xdut.xamp.d1p)[last] - v(xdut.xamp.s1p)[last] - vdsat_m1p)
let m1n_margin_mv = 1000 * (v(xdut.xamp.d1n)[last] - v(xdut.xamp.s1n)[last] - vdsat_m1n)
let m2p_margin_mv = 1000 * (v(xdut.xamp.d2p)[last] - v(xdut.xamp.src2p)[last] - vdsat_m2p)
let m2n_margin_mv = 1000 * (v(xdut.xamp.d2n)[last] - v(xdut.xamp.src2n)[last] - vdsat_m2n)
let worst = min(min(m1p_margin_mv, m1n_margin_mv), min(m2p_margin_mv, m2n_margin_mv))
echo "m1p_margin_mv = $&m1p_margin_mv"
echo "m1n_margin_mv = $&m1n_margin_mv"
echo "m2p_margin_mv = $&m2p_margin_mv"
echo "m2n_margin_mv = $&m2n_margin_mv"
echo "vds_margin_mv = $&worst"
meas tran d1_v avg v(xdut.xamp.d1p) from=1.8u to=2u
meas tran src2_v avg v(xdut.xamp.src2p) from=1.8u to=2u
meas tran d2_v avg v(xdut.xamp.d2p) from=1.8u to=2u
.endc
.end
