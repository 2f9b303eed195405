# what the routed aitpass_seq breaks besides timing: antennas, placement and
# unconstrained or unclocked pins; run by scripts/seq_flow.sh
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
puts "checks antenna_nets [check_antennas]"
if {[catch {check_placement -verbose} msg]} {
  puts "checks placement 1"
} else {
  puts "checks placement 0"
}
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks
