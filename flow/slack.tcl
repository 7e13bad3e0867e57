# slack.tcl: worst setup and hold slack of the routed jindamp_cal with one corner's Liberty.

# LIBERTY, RESULTS and SDC come from flow/run.sh
foreach name {LIBERTY RESULTS SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "slack.tcl: $name is not set"
    exit 1
  }
}

read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
# the committed constraints, derate included, on the routed layout
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
# the flow's OpenRCX extraction of the routed wires
read_spef $::env(RESULTS)/6_final.spef
report_parasitic_annotation -report_unannotated

report_units
# unconstrained endpoints, unclocked registers or ports without a budget void the slacks
if {![check_setup -verbose]} {
  puts stderr "slack.tcl: check_setup is not clean"
  exit 1
}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
