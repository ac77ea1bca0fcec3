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

* VDSAT PROBES
* The drawn core's devices carry extractor names, so Vdsat is read from probes instead: one
* single-finger device per core finger (58 for each of M1p, M1n, M2p, M2n), each driven by copies
* of its device's gate, drain and source voltages so that it loads nothing. Each probe draws its
* own mismatch, like each finger of the drawn core, so a sample's worst probe stands for its worst
* finger; the probes' draws are not the core fingers' own.
.subckt probe_pair d g s w=1u
xa d g s 0 sg13_lv_nmos w={w} l=0.13u ng=1
xb d g s 0 sg13_lv_nmos w={w} l=0.13u ng=1
.ends probe_pair

.subckt probe_bank d g s w=1u
xf_01 d g s probe_pair w={w}
xf_02 d g s probe_pair w={w}
xf_03 d g s probe_pair w={w}
xf_04 d g s probe_pair w={w}
xf_05 d g s probe_pair w={w}
xf_06 d g s probe_pair w={w}
xf_07 d g s probe_pair w={w}
xf_08 d g s probe_pair w={w}
xf_09 d g s probe_pair w={w}
xf_10 d g s probe_pair w={w}
xf_11 d g s probe_pair w={w}
xf_12 d g s probe_pair w={w}
xf_13 d g s probe_pair w={w}
xf_14 d g s probe_pair w={w}
xf_15 d g s probe_pair w={w}
xf_16 d g s probe_pair w={w}
xf_17 d g s probe_pair w={w}
xf_18 d g s probe_pair w={w}
xf_19 d g s probe_pair w={w}
xf_20 d g s probe_pair w={w}
xf_21 d g s probe_pair w={w}
xf_22 d g s probe_pair w={w}
xf_23 d g s probe_pair w={w}
xf_24 d g s probe_pair w={w}
xf_25 d g s probe_pair w={w}
xf_26 d g s probe_pair w={w}
xf_27 d g s probe_pair w={w}
xf_28 d g s probe_pair w={w}
xf_29 d g s probe_pair w={w}
.ends probe_bank


em1p_d m1p_d 0 xdut.xamp.d1p 0 1
em1p_g m1p_g 0 xdut.xamp.g1p 0 1
em1p_s m1p_s 0 xdut.xamp.s1p 0 1
xm1p m1p_d m1p_g m1p_s probe_bank w=4u     $ M1: 232 um in 58 fingers of 4 um
em1n_d m1n_d 0 xdut.xamp.d1n 0 1
em1n_g m1n_g 0 xdut.xamp.g1n 0 1
em1n_s m1n_s 0 xdut.xamp.s1n 0 1
xm1n m1n_d m1n_g m1n_s probe_bank w=4u     $ M1: 232 um in 58 fingers of 4 um
em2p_d m2p_d 0 xdut.xamp.d2p 0 1
em2p_g m2p_g 0 xdut.xamp.g2p 0 1
em2p_s m2p_s 0 xdut.xamp.src2p 0 1
xm2p m2p_d m2p_g m2p_s probe_bank w=2u     $ M2: 116 um in 58 fingers of 2 um
em2n_d m2n_d 0 xdut.xamp.d2n 0 1
em2n_g m2n_g 0 xdut.xamp.g2n 0 1
em2n_s m2n_s 0 xdut.xamp.src2n 0 1
xm2n m2n_d m2n_g m2n_s probe_bank w=2u     $ M2: 116 um in 58 fingers of 2 um

.save v(xdut.xamp.d1p) v(xdut.xamp.s1p) v(xdut.xamp.src2p) v(xdut.xamp.d2p) v(xdut.xamp.d1n) v(xdut.xamp.s1n) v(xdut.xamp.src2n) v(xdut.xamp.d2n)

.control
set num_threads=1

* WORST VDSAT OF EACH DEVICE
* Read at the settled end of the run, over its 58 probes.
set fingers = ( _01 _02 _03 _04 _05 _06 _07 _08 _09 _10 _11 _12 _13 _14 _15 _16 _17 _18 _19 _20 _21 _22 _23 _24 _25 _26 _27 _28 _29 )
set devices = ( m1p m1n m2p m2n )
foreach device $devices
  foreach finger $fingers
    save @n.x{$device}.xf{$finger}.xa.nsg13_lv_nmos[vdss] @n.x{$device}.xf{$finger}.xb.nsg13_lv_nmos[vdss]
  end
end
tran 5n 2u

let last = length(time) - 1
let vdsat_m1p = 0
let vdsat_m1n = 0
let vdsat_m2p = 0
let vdsat_m2n = 0
foreach finger $fingers
  let vdsat_m1p = max(vdsat_m1p, max(@n.xm1p.xf{$finger}.xa.nsg13_lv_nmos[vdss][last], @n.xm1p.xf{$finger}.xb.nsg13_lv_nmos[vdss][last]))
  let vdsat_m1n = max(vdsat_m1n, max(@n.xm1n.xf{$finger}.xa.nsg13_lv_nmos[vdss][last], @n.xm1n.xf{$finger}.xb.nsg13_lv_nmos[vdss][last]))
  let vdsat_m2p = max(vdsat_m2p, max(@n.xm2p.xf{$finger}.xa.nsg13_lv_nmos[vdss][last], @n.xm2p.xf{$finger}.xb.nsg13_lv_nmos[vdss][last]))
  let vdsat_m2n = max(vdsat_m2n, max(@n.xm2n.xf{$finger}.xa.nsg13_lv_nmos[vdss][last], @n.xm2n.xf{$finger}.xb.nsg13_lv_nmos[vdss][last]))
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
