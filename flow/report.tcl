# CORNERS
define_corners slow fast
read_liberty -corner slow $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ROUTED DESIGN
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(SDC_PATH)
set_propagated_clock [all_clocks]

# SLACK
# One corner at a time, with the derate of the constraint file.
foreach corner {slow fast} {
    puts "setup_slack $corner [format %.4f [sta::worst_slack -corner $corner -max]]"
    puts "hold_slack $corner [format %.4f [sta::worst_slack -corner $corner -min]]"
}
report_checks -path_delay min_max -corner slow -format full_clock_expanded
report_checks -path_delay min -corner fast -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ANTENNAS
check_antennas -report_file $::env(REPORTS_DIR)/final_antennas.log
puts "antenna_violations [ant::antenna_violation_count]"
