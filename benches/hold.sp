Self-test front end: droop of the held levels over a slow strobe
.include ../cells/track_hold.spice
.include ../cells/latch_comparator.spice
.include ../cells/logic_buffers.spice

.param period=200n base=0.3 high_step=10m low_step=2m
.param t2={2*period} t3={3*period} t4={4*period}

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* DETECTOR OUTPUT
vdet det_source 0 pwl(0 {base} {t2+1n} {base} {t2+2n} {base+high_step}
+ {t3+0.5n} {base+high_step} {t3+1.5n} {base+low_step})
rdet det_source det_out 5k
cdet det_out 0 1.2p
cwdet det_out 0 20f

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
xhold det_out trk_zero trk_zero_b trk_high trk_high_b trk_low trk_low_b share share_b cmp_p cmp_n
+ vdd 0 track_hold
xcmp cmp_p cmp_n cmp_clk cmp_q vdd 0 latch_comparator
cwcmp cmp_p 0 5f
cwcmn cmp_n 0 5f
xqload cmp_q q_buffer vddd 0 logic_in_buf

.control
set num_threads=1
save v(cmp_p) v(cmp_n)

* DROOP
* Each level set runs at a 200 ns reference period and at the longest period.
* The held difference is read where cmp_clk would rise, at 4.5 periods, and
* the droop is its change between the two runs.
setplot const
let max_period = 1u
compose periods values 200n 1u
compose case_base values 0.3 0.3 0.6
compose case_high values 10m 60m 60m
compose case_low values 2m 15m 15m
let held = vector(2)
let droop = vector(3)
let index = 0
while index < 3
  let value = case_base[index]
  alterparam base = $&value
  let value = case_high[index]
  alterparam high_step = $&value
  let value = case_low[index]
  alterparam low_step = $&value
  let run = 0
  while run < 2
    let value = periods[run]
    alterparam period = $&value
    let t_read = 4.5*value - 1n
    let t_step = value/20
    reset
    tran $&t_step $&t_read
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
