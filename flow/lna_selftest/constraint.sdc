current_design lna_selftest

# STROBE
# The tester's shortest strobe period.
set strobe_period 25.0
create_clock -name strobe -period $strobe_period [get_ports strobe]
set_clock_uncertainty 0.2 [get_clocks strobe]
set_clock_transition 0.5 [get_clocks strobe]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ASYNCHRONOUS INPUTS
# rst_n and test_en: reset scheme. Both clear every flop at once and the tester releases
# them with strobe low, well before the next rising edge. After release only force_high
# can change on that edge, because every other flop already holds D equal to Q.
# gain_high: static. It passes to gain_hi through one gate in IDLE and DONE and is
# never sampled by a flop.
# cmp_q: qualified. The comparator decides on the rising cmp_clk half a period before
# the strobe edge that loads test_pass, and holds its decision while cmp_clk is high.
set async_inputs [get_ports {rst_n test_en gain_high cmp_q}]
set_false_path -from $async_inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $async_inputs

# OUTPUTS
# The hold switches, comparator clock and pad drivers take one inverter input each.
set_output_delay [expr $strobe_period * 0.2] -clock strobe [all_outputs]
set_load 0.01 [all_outputs]
