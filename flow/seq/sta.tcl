# the routed aitpass_seq timed by OpenSTA at the slow and the fast corner,
# one corner a session (as sign-off times them), with the project's SDC and
# the flow's extracted parasitics; run by scripts/seq_flow.sh as
#   openroad -exit flow/seq/sta.tcl   (env: RESULTS, REPORTS, CORNER, LIB, SDC)
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

set c $::env(CORNER)
report_checks -path_delay max -format full_clock_expanded -digits 4 > $::env(REPORTS)/sta_${c}_max.rpt
report_checks -path_delay min -format full_clock_expanded -digits 4 > $::env(REPORTS)/sta_${c}_min.rpt

puts "sta $c setup_slack_ns [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "sta $c hold_slack_ns [sta::time_sta_ui [sta::worst_slack_cmd min]]"
# sta::max_fanout_violation_count crashes here (26Q2): the report is counted
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(REPORTS)/sta_${c}_electrical.rpt
puts "sta $c done 1"
