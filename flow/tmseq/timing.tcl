# Routed timing at one corner

# load the routed netlist with one Liberty and its parasitics
read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design tmseq
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
read_spef $env(SPEF)

# Set the 5% derate here too, so that the figure keeps it whatever the SDC says.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# stop on an unclocked or unconstrained endpoint
if { ![check_setup -verbose] } {
    error "check_setup found paths that are not timed"
}

# write the worst paths, then the slacks
set report $env(REPORT)
report_parasitic_annotation -report_unannotated > $report
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3 >> $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3 >> $report
set stream [open $report a]
puts $stream "corner $env(CORNER)"
puts $stream [format "setup_slack_ns %.4f" [worst_slack -max]]
puts $stream [format "hold_slack_ns %.4f" [worst_slack -min]]
close $stream
