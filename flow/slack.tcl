read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Read the SPEF after the SDC. A load set after the SPEF is timed wrongly
# until the SPEF is read again.
read_spef $::env(RESULTS)/6_final.spef
report_parasitic_annotation -report_unannotated
check_setup -verbose

# worst paths
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout}

set out [open $::env(SLACK_FILE) w]
puts $out "setup_ns = [format %.4f [sta::worst_slack -max]]"
puts $out "hold_ns = [format %.4f [sta::worst_slack -min]]"
close $out
