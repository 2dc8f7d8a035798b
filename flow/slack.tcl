read_db $::env(RESULTS_DIR)/6_final.odb

# LIBERTY AT BOTH CORNERS
define_corners slow fast
foreach corner {slow fast} {
  foreach file $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $file
  }
}

# CONSTRAINTS AND PARASITICS
# The SDC carries the 5 % derate. The flow's own extraction is read at both corners.
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef
report_parasitic_annotation -report_unannotated
check_setup -verbose

# SLACK
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack] 0]
    puts [format "corner %s %s slack %.3f" $corner $check [get_property $path slack]]
  }
}
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -fields {slew cap fanout}
report_checks -path_delay min -fields {slew cap fanout}

# SIZE
report_cell_usage
report_design_area
puts "die area [ord::get_die_area]"
puts "core area [ord::get_core_area]"
