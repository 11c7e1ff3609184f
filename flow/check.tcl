# antennas and timing of the routed controller at one corner, with parasitics extracted for that corner

read_db $::env(CHECK_ODB)
read_liberty $::env(CHECK_LIB)
read_sdc $::env(CHECK_SDC)
set_propagated_clock [all_clocks]

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CHECK_RCX)
write_spef routed.spef
read_spef routed.spef

# antennas
check_antennas -report_file antenna.rpt

# timing
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
puts [format "setup_slack = %.4f" [sta::time_sta_ui $setup]]
puts [format "hold_slack = %.4f" [sta::time_sta_ui $hold]]
