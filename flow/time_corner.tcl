# one corner of the routed hzw_seq, with the flow's parasitics and a 5% derate
read_db $::env(HZW_ODB)
read_liberty $::env(HZW_LIB)
read_sdc $::env(HZW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(HZW_SPEF)
report_parasitic_annotation -report_unannotated

set_timing_derate -early 0.95
set_timing_derate -late 1.05

if { ![check_setup -verbose] } {
  error "the constraints leave paths or ports untimed"
}

# reports
report_checks -path_delay max -group_path_count 5 -digits 3 > $::env(HZW_REPORT)
report_checks -path_delay min -group_path_count 5 -digits 3 >> $::env(HZW_REPORT)

set figures [open $::env(HZW_FIGURES) w]
puts $figures "setup_slack = [format %.4f [worst_slack -max]]"
puts $figures "hold_slack = [format %.4f [worst_slack -min]]"
close $figures
