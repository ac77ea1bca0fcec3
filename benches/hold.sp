Self-test front end: droop of the held levels over a slow strobe, driven by the detector
.include ../cells/peak_detector.spice
.include ../cells/track_hold.spice
.include ../cells/latch_comparator.spice
.include ../cells/logic_buffers.spice

.param period=200n high_emf=0 low_emf=0 calibrate=0
.param t2={2*period} t3={3*period} t4={4*period}

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref vdd iref 50u
xdiode1 iref iref 0 0 sg13_lv_nmos w=2u l=1u
xdiode2 iref iref 0 0 sg13_lv_nmos w=2u l=1u
xdiode3 iref iref 0 0 sg13_lv_nmos w=2u l=1u
xdiode4 iref iref 0 0 sg13_lv_nmos w=2u l=1u
xdiode5 iref iref 0 0 sg13_lv_nmos w=2u l=1u

* TONE
* As in the comparator bench, from 50 ohm on each side, on just after strobe 2, stepped down just
* after strobe 3 and off 2 ns after strobe 4, with strobes on whole tone periods. The tone is at
* 250 MHz to keep the 1 us runs short. At tt and 85 C this read a droop of 0.115 mV, against
* 0.122 mV at 1 GHz and 0.216 mV at 100 MHz, whose ripple reaches the held nodes.
.param f_tone = 250meg
.csparam f_tone = {f_tone}
venv env 0 pwl(0 0 {t2+1n} 0 {t2+2n} {high_emf} {t3+0.5n} {high_emf} {t3+1.5n} {low_emf}
+ {t4+2n} {low_emf} {t4+3n} 0)
vcal staircase 0 pwl(0 0 40n 0 41n 10m 80n 10m 81n 20m 120n 20m 121n 40m 160n 40m 161n 80m
+ 200n 80m 201n 160m 240n 160m 241n 320m)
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
* cmp_clk stays low, so the comparator inputs keep their reset-state load.
vzero zero_in 0 pwl(0 {vddd} {t2} {vddd} {t2+80p} 0)
vhigh high_in 0 pwl(0 {vddd} {t3} {vddd} {t3+80p} 0)
vlow low_in 0 pwl(0 {vddd} {t4} {vddd} {t4+80p} 0)
vshare share_in 0 pwl(0 0 {t4} 0 {t4+80p} {vddd})
xdzero zero_in trk_zero trk_zero_b vddd 0 logic_drv_pair
xdhigh high_in trk_high trk_high_b vddd 0 logic_drv_pair
xdlow low_in trk_low trk_low_b vddd 0 logic_drv_pair
xdshare share_in share share_b vddd 0 logic_drv_pair
xdclock 0 cmp_clk vddd 0 logic_drv_clk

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
save v(cmp_p) v(cmp_n)
let max_step = 0.1/f_tone

* DETECTOR CALIBRATION
* As in the comparator bench, with 40 ns steps read over their last 20 ns, for the levels of the
* three cases: 10 and 2 mV, 60 and 15 mV, and 120 and 30 mV, above the top of the tone window.
alterparam calibrate = 1
reset
save v(det_hold)
tran 10p 280n 0 $&max_step
compose cal_emf values 10m 20m 40m 80m 160m 320m
let cal_level = vector(6)
meas tran cal_zero avg v(det_hold) from=20n to=40n
let index = 0
while index < 6
  let cal_to = 80n + 40n*index
  let cal_from = cal_to - 20n
  meas tran cal_read avg v(det_hold) from=$&cal_from to=$&cal_to
  let cal_level[index] = cal_read - cal_zero
  let index = index + 1
end
compose wanted values 10m 2m 60m 15m 120m 30m
let found = vector(6)
let target = 0
while target < 6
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
set emf_10 = $&value
let value = found[1]
set emf_2 = $&value
let value = found[2]
set emf_60 = $&value
let value = found[3]
set emf_15 = $&value
let value = found[4]
set emf_120 = $&value
let value = found[5]
set emf_30 = $&value
destroy all
alterparam calibrate = 0

* DROOP
* Each level set runs at a 200 ns reference period and at the longest period.
* The held difference is read where cmp_clk would rise, at 4.5 periods, and
* the droop is its change between the two runs.
setplot const
let max_period = 1u
compose periods values 200n 1u
compose case_high values $emf_10 $emf_60 $emf_120
compose case_low values $emf_2 $emf_15 $emf_30
let held = vector(2)
let droop = vector(3)
let index = 0
while index < 3
  let value = case_high[index]
  alterparam high_emf = $&value
  let value = case_low[index]
  alterparam low_emf = $&value
  let run = 0
  while run < 2
    let value = periods[run]
    alterparam period = $&value
    let t_read = 4.5*value - 1n
    reset
    save v(cmp_p) v(cmp_n)
    tran 10p $&t_read 0 $&max_step
    let difference = v(cmp_p)[length(v(cmp_p)) - 1] - v(cmp_n)[length(v(cmp_n)) - 1]
    set difference_value = $&difference
    destroy all
    setplot const
    let held[run] = $difference_value
    let run = run + 1
  end
  let droop[index] = abs(held[1] - held[0])
  let index = index + 1
end
let droop_mv = 1000*vecmax(droop)
let max_period_us = 1e6*max_period
print droop_mv max_period_us
.endc
.end
