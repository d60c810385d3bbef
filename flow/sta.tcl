# worst slack of the routed wake_seq with one corner loaded

set results $::env(SEQ_RESULTS_DIR)
set out $::env(SEQ_STA_DIR)
set corner $::env(SEQ_CORNER)

read_db $results/6_final.odb
read_liberty $::env(SEQ_LIB_FILE)
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# The SDC as the timer holds it, where the derates are read back.
write_sdc $out/$corner.sdc

check_setup -verbose
report_checks -path_delay max -group_path_count 5 -digits 4 > $out/${corner}_max.rpt
report_checks -path_delay min -group_path_count 5 -digits 4 > $out/${corner}_min.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/${corner}_electrical.rpt

puts "corner $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
