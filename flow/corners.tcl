# Worst slack of the routed logic at each of the flow's corners, from its final
# database, constraints and extracted parasitics.

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

set report [open $::env(REPORTS_DIR)/7_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "corner %s setup %.2f hold %.2f" $corner \
    [sta::worst_slack -corner $corner -max] [sta::worst_slack -corner $corner -min]]
}
puts $report [format "all setup %.2f hold %.2f" [sta::worst_slack -max] [sta::worst_slack -min]]
close $report
