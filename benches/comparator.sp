Self-test front end: comparator threshold and decisions through the hold sequence
.include ../cells/track_hold.spice
.include ../cells/latch_comparator.spice
.include ../cells/logic_buffers.spice

.param period=200n base=0.3 high_step=10m low_step=5m
.param t2={2*period} t3={3*period} t4={4*period} t45={4.5*period}

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* DETECTOR OUTPUT
* A Thevenin model of the detector follower and its hold node, whose pad has its
* own driver. The tone comes on at strobe 2 and the gain drops just after strobe 3.
vdet det_source 0 pwl(0 {base} {t2+1n} {base} {t2+2n} {base+high_step}
+ {t3+0.5n} {base+high_step} {t3+1.5n} {base+low_step})
rdet det_source det_out 5k
cdet det_out 0 1.2p
cwdet det_out 0 20f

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
xhold det_out trk_zero trk_zero_b trk_high trk_high_b trk_low trk_low_b share share_b cmp_p cmp_n
+ vdd 0 track_hold
xcmp cmp_p cmp_n cmp_clk cmp_q vdd 0 latch_comparator
cwcmp cmp_p 0 5f
cwcmn cmp_n 0 5f
xqload cmp_q q_buffer vddd 0 logic_in_buf

.control
set num_threads=1
save v(cmp_q) v(cmp_clk) v(xcmp.latch_p) v(xcmp.latch_n)

* Every run opens a new plot, so the loop state is kept in the const plot
* and each result leaves its run through a variable.
setplot const

* THRESHOLD SEARCH
* The low level moves against a 10 mV high step until the decision flips. The
* held difference is (VH - V0)/2 - (VL - V0), and pass needs it above the skew.
* The 200 ns period lets det_out settle through the 5 kohm source.
let period = 200n
let t_end = 5*period + 1n
let lower = -2m
let upper = 5m
let step = 0
while step < 9
  let middle = (lower + upper)/2
  let low_level = 5m - middle
  alterparam low_step = $&low_level
  reset
  tran 10n $&t_end
  let decision = v(cmp_q)[length(v(cmp_q)) - 1] gt 0.6
  set decision_value = $&decision
  destroy all
  setplot const
  if $decision_value eq 1
    let upper = middle
  else
    let lower = middle
  end
  let step = step + 1
end
let skew_mv = 1000*(lower + upper)/2
print skew_mv

* DECISIONS
* Levels above V0 for a dead path, small and large good steps, a 2.6 dB step,
* and the small good step at both ends of the common-mode range. The small good
* step also gives the time from cmp_clk to the latch decision.
compose case_base values 0.3 0.3 0.3 0.3 0.25 0.6
compose case_high values 0 10m 60m 20m 10m 10m
compose case_low values 0 2m 15m 11m 2m 2m
let case_pass = vector(6)
let decision_ns = 0
let index = 0
while index < 6
  let value = case_base[index]
  alterparam base = $&value
  let value = case_high[index]
  alterparam high_step = $&value
  let value = case_low[index]
  alterparam low_step = $&value
  let timing = index eq 1
  let max_step = 10n - 9.5n*timing
  set timing_run = $&timing
  reset
  tran $&max_step $&t_end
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
  let decision_ns = decision_ns + $decision_time
  let index = index + 1
end
let dead_path_pass = case_pass[0]
let small_step_pass = case_pass[1]
let large_step_pass = case_pass[2]
let weak_step_pass = case_pass[3]
let low_common_mode_pass = case_pass[4]
let high_common_mode_pass = case_pass[5]
print decision_ns
print dead_path_pass small_step_pass large_step_pass weak_step_pass low_common_mode_pass high_common_mode_pass
.endc
.end
