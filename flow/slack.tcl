# Routed sequencer slack at one Liberty corner

set corner $::env(SLACK_CORNER)
set results $::env(RESULTS_DIR)

# Read the corner's views and the routed design
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_db $results/6_final.odb
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
report_parasitic_annotation -report_unannotated

# Report the worst paths for the log
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}
check_setup -verbose

# Write both slacks, and fail where nothing was timed
set lines {}
foreach {check min_max} {setup max hold min} {
  set slack [worst_slack -$min_max]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no $check path timed at the $corner corner"
  }
  lappend lines "$check $slack"
}
set out [open $::env(SLACK_FILE) w]
puts $out [join $lines "\n"]
close $out
