# Setup and hold slack of the routed lesta_ctrl at one corner
# Run by flow/run.sh in OpenROAD after the flow, once for each corner with that corner's
# Liberty alone (LESTA_CORNER, LESTA_LIBERTY), so that no corner's clock latency mixes into
# the other's. Appends its figures to TIMING_REPORT, which the bench flow_reports reads, and
# prints the worst paths into the log.

set results $::env(FLOW_RESULTS)
set corner $::env(LESTA_CORNER)

read_db $results/6_final.odb
read_liberty $::env(LESTA_LIBERTY)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

set out [open $::env(TIMING_REPORT) a]
puts $out [format "setup_slack_%s_ns = %.4f" $corner [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts $out [format "hold_slack_%s_ns = %.4f" $corner [sta::time_sta_ui [sta::worst_slack_cmd min]]]
close $out
