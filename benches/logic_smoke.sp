itabi-lna self-test logic alone, strobes from a 50-ohm tester source
.include ../cells/lna_logic.spice
.include ../cells/logic_buffers.spice

* SUPPLIES
* The comparator clock leaves on vdd and cmp_q comes back from it.
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* TESTER PINS
* Strobe period 40 ns. Two sequences, each opened by a reset pulse. The first
* runs with cmp_q at 1 and gain_high low, the second with cmp_q at 0 and gain_high high.
vstrobe strobe_src 0 pulse(0 {vddd} 20n 100p 100p 19.9n 40n)
rstrobe strobe_src strobe 50
vrst rst_src 0 pwl(0 0 8n 0 8.1n {vddd} 245n {vddd} 245.1n 0 255n 0 255.1n {vddd})
rrst rst_src rst_n 50
vten ten_src 0 {vddd}
rten ten_src test_en 50
vgain gain_src 0 pwl(0 0 240n 0 240.1n {vddd})
rgain gain_src gain_high 50
* cmp_q comes through 5 kohm, near the output resistance of the comparator's latch.
vcmp cmp_src 0 pwl(0 {vdd} 250n {vdd} 250.1n 0)
rcmp cmp_src cmp_q 5k

xlogic gain_high test_en strobe rst_n cmp_q gain_hi trk_zero trk_zero_b trk_high trk_high_b
+ trk_low trk_low_b share share_b cmp_clk test_pass test_done vdd vddd 0 lna_logic

* NEXT-STAGE LOADS
* Gate and wire loads of the analog blocks, and a tester channel of 50 pF and 1 Mohm on each pad.
cgain gain_hi 0 10f
ctz trk_zero 0 20f
ctzb trk_zero_b 0 20f
cth trk_high 0 20f
cthb trk_high_b 0 20f
ctl trk_low 0 20f
ctlb trk_low_b 0 20f
csh share 0 20f
cshb share_b 0 20f
cclk cmp_clk 0 50f
cpass test_pass 0 50p
rpass test_pass 0 1meg
cdone test_done 0 50p
rdone test_done 0 1meg

.control
set num_threads=1
tran 20p 450n
let half = mean(v(vddd)) / 2
let low_mark = 0.2 * half
let high_mark = 1.8 * half

* COMPARATOR CLOCK
* It rises on the falling strobe edge after share rises and falls one period later.
meas tran clk_rise when v(cmp_clk)=$&half rise=1
meas tran clk_fall when v(cmp_clk)=$&half fall=1
meas tran share_rise when v(share)=$&half rise=1
let clock_errors = (abs(clk_rise - share_rise - 20n) gt 2n) + (abs(clk_fall - clk_rise - 40n) gt 2n)

* EDGES
meas tran zero_fall when v(trk_zero)=$&half fall=1
meas tran zerob_rise when v(trk_zero_b)=$&half rise=1
meas tran pass_rise when v(test_pass)=$&low_mark rise=1
meas tran pass_top when v(test_pass)=$&high_mark rise=1
meas tran strobe5 when v(strobe)=$&half rise=5
let pair_skew_ps = abs(zerob_rise - zero_fall) * 1e12
let pad_rise_ps = (pass_top - pass_rise) * 1e12
let pad_delay_ps = (pass_rise - strobe5) * 1e12
echo "pair_skew_ps = $&pair_skew_ps"
echo "pad_rise_ps = $&pad_rise_ps"
echo "pad_delay_ps = $&pad_delay_ps"
set clock_errors = $&clock_errors
set threshold = $&half

* SAMPLES
* Each output is read at least 15 ns after a strobe edge, well after it settled, from a copy
* of the run on an even 20 ps grid. Rows: reset, strobes 1 to 6, the second reset, then its
* strobes 1 to 5.
linearize v(gain_hi) v(trk_zero) v(trk_zero_b) v(trk_high) v(trk_high_b) v(trk_low) v(trk_low_b)
+ v(share) v(share_b) v(cmp_clk) v(test_done) v(test_pass)
compose times values 15e-9 35e-9 75e-9 115e-9 155e-9 195e-9 235e-9 250e-9 275e-9 315e-9 355e-9 395e-9 435e-9

* EXPECTED LEVELS
compose exp_gain values 0 1 1 0 0 0 0 1 1 1 0 0 1
compose exp_zero values 1 1 0 0 0 1 1 1 1 0 0 0 1
compose exp_high values 1 1 1 0 0 1 1 1 1 1 0 0 1
compose exp_low values 1 1 1 1 0 1 1 1 1 1 1 0 1
compose exp_share values 0 0 0 0 1 0 0 0 0 0 0 1 0
compose exp_clk values 0 0 0 0 0 1 0 0 0 0 0 0 1
compose exp_done values 0 0 0 0 0 1 1 0 0 0 0 0 1
compose exp_pass values 0 0 0 0 0 1 1 0 0 0 0 0 0

* The linearized copy is a new plot, so the tran plot's results come in as variables.
let half = $threshold
let errors = $clock_errors
let step = 0
while step < 13
  let k = floor(times[step] / 20p + 0.5)
  let errors = errors + ((v(gain_hi)[k] gt half) ne exp_gain[step])
  let errors = errors + ((v(trk_zero)[k] gt half) ne exp_zero[step]) + ((v(trk_zero_b)[k] gt half) eq exp_zero[step])
  let errors = errors + ((v(trk_high)[k] gt half) ne exp_high[step]) + ((v(trk_high_b)[k] gt half) eq exp_high[step])
  let errors = errors + ((v(trk_low)[k] gt half) ne exp_low[step]) + ((v(trk_low_b)[k] gt half) eq exp_low[step])
  let errors = errors + ((v(share)[k] gt half) ne exp_share[step]) + ((v(share_b)[k] gt half) eq exp_share[step])
  let errors = errors + ((v(cmp_clk)[k] gt half) ne exp_clk[step])
  let errors = errors + ((v(test_done)[k] gt half) ne exp_done[step]) + ((v(test_pass)[k] gt half) ne exp_pass[step])
  let step = step + 1
end

echo "logic_errors = $&errors"
.endc
.end
