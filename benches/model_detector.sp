itabi-lna detector path alone, levels at four output amplitudes
.include lna_fixtures.spice
.include ../cells/ind_q10.spice

.param amplitude_high = 0.1
.param amplitude_low = 0.04
.param amplitude_3 = 0.2
.param amplitude_4 = 0.05
.param tone = 5.775g

* SUPPLIES AND REFERENCE
* Five copies of the bias generator's 10 uA unit stand in for its iref diode, which the detector mirrors.
vdd vdd 0 {vdd}
iref vdd iref 50u
xda iref iref 0 0 sg13_lv_nmos w=2u l=1u
xdb iref iref 0 0 sg13_lv_nmos w=2u l=1u
xdc iref iref 0 0 sg13_lv_nmos w=2u l=1u
xdd iref iref 0 0 sg13_lv_nmos w=2u l=1u
xde iref iref 0 0 sg13_lv_nmos w=2u l=1u

* OUTPUT AMPLITUDE
* The differential amplitude starts at the high-gain level of -25 dBm at 10 ns and steps to the
* low-gain level at 55 ns, then to amplitude_3 at 100 ns and amplitude_4 at 145 ns. Each sine
* starts a whole number of periods after the first, so the carrier keeps its phase.
.param restart = {10n + floor(45n*tone + 0.5)/tone}
.param restart_3 = {10n + floor(90n*tone + 0.5)/tone}
.param restart_4 = {10n + floor(135n*tone + 0.5)/tone}
vhp sp 0 dc 0 sin(0 {amplitude_high/2} {tone} 10n)
vlp sp3 sp dc 0 sin(0 {(amplitude_low - amplitude_high)/2} {tone} {restart})
v3p sp4 sp3 dc 0 sin(0 {(amplitude_3 - amplitude_low)/2} {tone} {restart_3})
v4p rf_outp sp4 dc 0 sin(0 {(amplitude_4 - amplitude_3)/2} {tone} {restart_4})
vhn sn 0 dc 0 sin(0 {-amplitude_high/2} {tone} 10n)
vln sn3 sn dc 0 sin(0 {(amplitude_high - amplitude_low)/2} {tone} {restart})
v3n sn4 sn3 dc 0 sin(0 {(amplitude_low - amplitude_3)/2} {tone} {restart_3})
v4n rf_outn sn4 dc 0 sin(0 {(amplitude_3 - amplitude_4)/2} {tone} {restart_4})

* DETECTOR, HOLDS AND PADS
xdet rf_outp rf_outn det_hold det_out det_ref iref vdd 0 peak_detector
xhold det_hold trk_zero trk_zero_b trk_high trk_high_b trk_low trk_low_b share share_b cmp_p cmp_n
+ vdd 0 track_hold
xrest trk_zero trk_zero_b trk_high trk_high_b trk_low trk_low_b share share_b cmp_clk vdd 0 holds_tracking
xcmp cmp_p cmp_n cmp_clk cmp_q vdd 0 latch_comparator
cwhold det_hold 0 20f
cwdet det_out 0 40f
cwref det_ref 0 40f
xpad5 det_out vdd 0 rf_pad
xtester1 det_out 0 tester_dc
xpad6 det_ref vdd 0 rf_pad
xtester2 det_ref 0 tester_dc

.control
set num_threads=1
set filetype=ascii
save det_out
tran 8p 190n 0 8p
meas tran v0 avg v(det_out) from=5n to=10n
meas tran vh avg v(det_out) from=50n to=55n
meas tran vl avg v(det_out) from=95n to=100n
meas tran v3 avg v(det_out) from=140n to=145n
meas tran v4 avg v(det_out) from=185n to=190n
let level_high = (vh - v0)*1000
let level_low = (vl - v0)*1000
let level_3 = (v3 - v0)*1000
let level_4 = (v4 - v0)*1000
echo "zero_v = $&v0"
echo "level_high_mv = $&level_high"
echo "level_low_mv = $&level_low"
echo "level_3_mv = $&level_3"
echo "level_4_mv = $&level_4"
linearize det_out
write detector.raw det_out
.endc
.end
