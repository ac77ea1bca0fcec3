Self-test front end: comparator threshold and decisions through the hold sequence, driven by the detector
.include ../cells/peak_detector.spice
.include ../cells/track_hold.spice
.include ../cells/latch_comparator.spice
.include ../cells/logic_buffers.spice

.param period=25n high_emf=0 low_emf=0 calibrate=0
.param t2={2*period} t3={3*period} t4={4*period} t45={4.5*period}

* SUPPLIES AND REFERENCE
* The iref diode is five kit units, as in lna_bias.
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref vdd iref 50u
xdiode1 iref iref 0 0 sg13_lv_nmos w=2u l=1u
xdiode2 iref iref 0 0 sg13_lv_nmos w=2u l=1u
xdiode3 iref iref 0 0 sg13_lv_nmos w=2u l=1u
xdiode4 iref iref 0 0 sg13_lv_nmos w=2u l=1u
xdiode5 iref iref 0 0 sg13_lv_nmos w=2u l=1u

* TONE
* A 1 GHz tone from 50 ohm on each side stands in for the amplifier's output. At 500 MHz the
* detector's full-wave ripple moved the held levels by up to 1.1 mV, against a 3 mV decision.
* The tone comes on just after strobe 2 and steps down just after strobe 3, as the gain does.
* Strobes fall on whole tone periods, so every hold samples the same phase.
.param f_tone = 1g
venv env 0 pwl(0 0 {t2+1n} 0 {t2+2n} {high_emf} {t3+0.5n} {high_emf} {t3+1.5n} {low_emf}
+ {t4+2n} {low_emf} {t4+3n} 0)
vcal staircase 0 pwl(0 0 10n 0 11n 10m 30n 10m 31n 20m 50n 20m 51n 40m 70n 40m 71n 80m
+ 90n 80m 91n 160m 110n 160m 111n 320m)
bsrcp sp 0 v = (v(env) + calibrate * v(staircase)) * sin(2 * pi * f_tone * time)
bsrcn sn 0 v = -(v(env) + calibrate * v(staircase)) * sin(2 * pi * f_tone * time)
rsp sp rf_outp 50
rsn sn rf_outn 50

* DETECTOR
xdet rf_outp rf_outn det_hold det_out det_ref iref vdd 0 peak_detector
cwhold det_hold 0 20f
cwdet det_out 0 40f
cwref det_ref 0 40f

* SEQUENCER OUTPUTS
vzero zero_in 0 pwl(0 {vddd} {t2} {vddd} {t2+80p} 0)
vhigh high_in 0 pwl(0 {vddd} {t3} {vddd} {t3+80p} 0)
vlow low_in 0 pwl(0 {vddd} {t4} {vddd} {t4+80p} 0)
vshare share_in 0 pwl(0 0 {t4} 0 {t4+80p} {vddd})
vclock clock_in 0 pwl(0 0 {t45} 0 {t45+80p} {vddd})
xdzero zero_in trk_zero trk_zero_b vddd 0 logic_drv_pair
xdhigh high_in trk_high trk_high_b vddd 0 logic_drv_pair
xdlow low_in trk_low trk_low_b vddd 0 logic_drv_pair
xdshare share_in share share_b vddd 0 logic_drv_pair
xdclock clock_in cmp_clk vddd 0 logic_drv_clk

* FRONT END
xhold det_hold trk_zero trk_zero_b trk_high trk_high_b trk_low trk_low_b share share_b cmp_p cmp_n
+ vdd 0 track_hold
xcmp cmp_p cmp_n cmp_clk cmp_q vdd 0 latch_comparator
cwcmp cmp_p 0 5f
cwcmn cmp_n 0 5f
xqload cmp_q q_buffer vddd 0 logic_in_buf

.control
set num_threads=1
option method=trap
save v(cmp_q) v(cmp_clk) v(det_hold) v(xcmp.latch_p) v(xcmp.latch_n)
let t_end = 4.5*25n + 20n
let max_step = 100p

* DETECTOR CALIBRATION
* The staircase gives the level above V0 for six amplitudes, 20 ns each. The amplitude for each
* wanted level is interpolated on log scales: the threshold search's 10 mV high level and its
* 7 mV top, then the case levels 2, 60, 15, 20 and 11 mV.
alterparam calibrate = 1
reset
tran 10p 130n 0 100p
compose cal_emf values 10m 20m 40m 80m 160m 320m
let cal_level = vector(6)
meas tran cal_zero avg v(det_hold) from=6n to=9n
let index = 0
while index < 6
  let cal_to = 29n + 20n*index
  let cal_from = cal_to - 4n
  meas tran cal_read avg v(det_hold) from=$&cal_from to=$&cal_to
  let cal_level[index] = cal_read - cal_zero
  let index = index + 1
end
compose wanted values 10m 7m 2m 60m 15m 20m 11m
let found = vector(7)
let target = 0
while target < 7
  let level = wanted[target]
  let index = 1
  while (index lt 5) * (cal_level[index] lt level)
    let index = index + 1
  end
  let slope = ln(cal_emf[index]/cal_emf[index - 1])/ln(cal_level[index]/cal_level[index - 1])
  let found[target] = cal_emf[index - 1]*exp(slope*ln(level/cal_level[index - 1]))
  let target = target + 1
end
let value = found[0]
set emf_high = $&value
let value = found[1]
set emf_top = $&value
let value = found[2]
set emf_2 = $&value
let value = found[3]
set emf_60 = $&value
let value = found[4]
set emf_15 = $&value
let value = found[5]
set emf_20 = $&value
let value = found[6]
set emf_11 = $&value
destroy all
alterparam calibrate = 0

* Every run opens a new plot, so the loop state is kept in the const plot
* and each result leaves its run through a variable.
setplot const

* THRESHOLD SEARCH
* The low level moves against a 10 mV high level until the decision flips. Every level is read
* on det_hold over 3 ns ending 1 ns before the strobe that holds it. The skew is the held
* difference (VH - V0)/2 - (VL - V0) midway between the closest pass and fail.
alterparam high_emf = $emf_high
let lower = 0
let upper = $emf_top
let passed_mv = 5
let failed_mv = -2
let step = 0
while step < 9
  let middle = (lower + upper)/2
  alterparam low_emf = $&middle
  reset
  tran 10p $&t_end 0 $&max_step
  meas tran level_zero avg v(det_hold) from=46n to=49n
  meas tran level_high avg v(det_hold) from=71n to=74n
  meas tran level_low avg v(det_hold) from=96n to=99n
  let held_mv = 1000*((level_high - level_zero)/2 - (level_low - level_zero))
  let decision = v(cmp_q)[length(v(cmp_q)) - 1] gt 0.6
  set decision_value = $&decision
  set held_value = $&held_mv
  destroy all
  setplot const
  if $decision_value eq 1
    let lower = middle
    let passed_mv = $held_value
  else
    let upper = middle
    let failed_mv = $held_value
  end
  let step = step + 1
end
let skew_mv = (passed_mv + failed_mv)/2
print skew_mv

* DECISIONS
* Levels above V0 for a dead path, small and large good steps and a 2.6 dB step. The small good
* step also gives the time from cmp_clk to the latch decision.
compose case_high values 0 $emf_high $emf_60 $emf_20
compose case_low values 0 $emf_2 $emf_15 $emf_11
let case_pass = vector(4)
let case_held = vector(4)
let decision_ns = 0
let index = 0
while index < 4
  let value = case_high[index]
  alterparam high_emf = $&value
  let value = case_low[index]
  alterparam low_emf = $&value
  set timing_run = $&index
  reset
  tran 10p $&t_end 0 $&max_step
  meas tran level_zero avg v(det_hold) from=46n to=49n
  meas tran level_high avg v(det_hold) from=71n to=74n
  meas tran level_low avg v(det_hold) from=96n to=99n
  let held_mv = 1000*((level_high - level_zero)/2 - (level_low - level_zero))
  set held_value = $&held_mv
  let decision = v(cmp_q)[length(v(cmp_q)) - 1] gt 0.6
  set decision_value = $&decision
  set decision_time = 0
  if $timing_run eq 1
    let split = abs(v(xcmp.latch_p) - v(xcmp.latch_n))
    let half_swing = v(cmp_clk)[length(v(cmp_clk)) - 1]/2
    meas tran clock_edge when v(cmp_clk)=$&half_swing rise=1
    meas tran latch_edge when split=$&half_swing rise=1
    let elapsed = (latch_edge - clock_edge)*1e9
    set decision_time = $&elapsed
  end
  destroy all
  setplot const
  let case_pass[index] = $decision_value
  let case_held[index] = $held_value
  let decision_ns = decision_ns + $decision_time
  let index = index + 1
end
let dead_path_pass = case_pass[0]
let small_step_pass = case_pass[1]
let large_step_pass = case_pass[2]
let weak_step_pass = case_pass[3]
let dead_path_mv = case_held[0]
let small_step_mv = case_held[1]
let large_step_mv = case_held[2]
let weak_step_mv = case_held[3]
print decision_ns
print dead_path_mv small_step_mv large_step_mv weak_step_mv
print dead_path_pass small_step_pass large_step_pass weak_step_pass
.endc
.end
