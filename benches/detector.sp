itabi-lna detector, gain step read at -25 dBm against the S21 step
.include lna_fixtures.spice
.include ../cells/lna_rf.spice
.include ../cells/ind_q10.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref vdd iref 50u
riref vdd iref 1meg

* CONTROLS
* Gain falls one phase after the tone starts. The holds track, so det_hold carries all three
* hold capacitors. The model bench runs this netlist under its own control with the tone at
* 10 ns and 45 ns phases, so the netlist keeps them and the control below shortens both.
.param tone_start = 10n
.param phase = 45n
vgain gain 0 dc {vddd} pulse({vddd} 0 {tone_start + phase} 100p 100p 1 2)
rgain gain gain_hi 1k
xrest trk_zero trk_zero_b trk_high trk_high_b trk_low trk_low_b share share_b cmp_clk vddd 0 holds_tracking

* RF SOURCE
* -25 dBm available from a 100-ohm differential source is 50.3 mV peak of open-circuit EMF,
* so each 50-ohm side carries 25.1 mV in antiphase and the matched input sees 25.1 mV differential.
* The tone starts on a zero crossing.
vrfp ep 0 dc 0 ac 1 sin(0 25.1m 5.775g {tone_start})
vrfn en 0 dc 0 ac 1 180 sin(0 -25.1m 5.775g {tone_start})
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
xpad5 det_out vdd 0 rf_pad
xtester1 det_out 0 tester_dc
xpad6 det_ref vdd 0 rf_pad
xtester2 det_ref 0 tester_dc

xdut rf_inp rf_inn rf_outp rf_outn gain_hi det_out det_ref iref trk_zero trk_zero_b trk_high trk_high_b
+ trk_low trk_low_b share share_b cmp_clk cmp_q vdd vddd 0 lna_rf

* HOLD NODE PROBE
* Open in the transient. The DC sweep pushes current into det_hold to map det_out against it.
iprobe 0 xdut.det_hold dc 0

.control
set num_threads=1

* TRANSIENT: RF OFF, HIGH GAIN, LOW GAIN
* The run starts from the operating point, so V0 is read before the tone starts at 3 ns.
* The levels are read on the hold node over the last 4 ns of each 25 ns phase. The pad takes
* about 25 ns to follow into the tester's 50 pF, so det_out is read from the DC sweep below.
alterparam tone_start = 3n
alterparam phase = 25n
reset
save det_out det_ref xdut.det_hold @n.xdut.xdet.xfp.nsg13_lv_nmos[ids] @n.xdut.xdet.xfn.nsg13_lv_nmos[ids]
+ @n.xdut.xdet.xfr.nsg13_lv_nmos[ids] @n.xdut.xdet.xbp0.nsg13_lv_pmos[ids]
+ @n.xdut.xdet.xbp1.nsg13_lv_pmos[ids] @n.xdut.xdet.xbp2.nsg13_lv_pmos[ids]
* Trapezoidal integration, as in the system bench. Gear at 8 ps steps read both levels 4 % lower,
* most likely from its numerical damping of the Q-10 tanks, and took 47 % more steps.
option method=trap
tran 8p 53n 0 8p
rusage time
meas tran hold_v0 avg v(xdut.det_hold) from=0.5n to=2.5n
meas tran hold_vh avg v(xdut.det_hold) from=24n to=28n
meas tran hold_vl avg v(xdut.det_hold) from=49n to=53n
let supply = @n.xdut.xdet.xfp.nsg13_lv_nmos[ids] + @n.xdut.xdet.xfn.nsg13_lv_nmos[ids]
+ + @n.xdut.xdet.xfr.nsg13_lv_nmos[ids] + abs(@n.xdut.xdet.xbp0.nsg13_lv_pmos[ids])
+ + abs(@n.xdut.xdet.xbp1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xdet.xbp2.nsg13_lv_pmos[ids])
meas tran idet avg supply from=0.5n to=2.5n
let detector_ua = idet*1e6
let points = length(time)
let hold_step = 10*log10((hold_vh - hold_v0)/(hold_vl - hold_v0))
set hold_step = "$&hold_step"
set hold_v0 = "$&hold_v0"
set hold_vh = "$&hold_vh"
set hold_vl = "$&hold_vl"
echo "detector_ua = $&detector_ua"
echo "tran_points = $&points"

* PAD TRANSFER
* det_out and det_ref at rest, high and low level, each found on a DC sweep of det_hold.
* The sweep starts below zero current, so V0 lies inside it. Started straight after the
* transient, the sweep converged to a state with both pad drivers off, so the circuit is
* reset first.
reset
save det_out det_ref xdut.det_hold
dc iprobe -10u 70u 1u
meas dc v0 find v(det_out) when v(xdut.det_hold)=$hold_v0
meas dc vh find v(det_out) when v(xdut.det_hold)=$hold_vh
meas dc vl find v(det_out) when v(xdut.det_hold)=$hold_vl
meas dc vref find v(det_ref) at=0
let level_high = (vh - v0)*1000
let level_low = (vl - v0)*1000
let level_high_ref = (vh - vref)*1000
let level_low_ref = (vl - vref)*1000
let ref_offset = (v0 - vref)*1000
let pad_gain = (vh - vl)/($hold_vh - $hold_vl)
set level_high = "$&level_high"
set level_low = "$&level_low"
set level_high_ref = "$&level_high_ref"
set level_low_ref = "$&level_low_ref"
echo "high_level_mv = $&level_high"
echo "low_level_mv = $&level_low"
echo "ref_offset_mv = $&ref_offset"
echo "pad_gain = $&pad_gain"

* SMALL-SIGNAL STEP AT 5.775 GHZ
save rf_outp rf_outn
ac lin 3 5.725g 5.825g
let gain = db(v(rf_outp) - v(rf_outn))
let gain_high = gain[1]
set gain_high = "$&gain_high"
* An operating point from ngspice's transient fallback would take the pulse's first
* value, so the pulse goes low as well.
alter vgain dc=0
alter @vgain[pulse] = [ 0 0 28n 100p 100p 1 2 ]
ac lin 3 5.725g 5.825g
let gain = db(v(rf_outp) - v(rf_outn))
let s21_step = $gain_high - gain[1]

* FIGURES
* Levels go as the square of the amplitude, so the read step is 10 log of their ratio.
let read_step = 10*log10($level_high/$level_low)
let step_error = abs(read_step - s21_step)
let hold_step_error = $hold_step - s21_step
let pad_step_error = read_step - $hold_step
echo "s21_high_db = $gain_high"
echo "s21_step_db = $&s21_step"
echo "read_step_db = $&read_step"
echo "step_error_db = $&step_error"
echo "hold_step_error_db = $&hold_step_error"
echo "pad_step_error_db = $&pad_step_error"
if $level_low_ref > 0
  let step_vs_ref = 10*log10($level_high_ref/$level_low_ref) - s21_step
  echo "step_vs_ref_db = $&step_vs_ref"
else
  echo "det_ref sits above the low-gain level, so step_vs_ref_db is not printed"
end
.endc
.end
