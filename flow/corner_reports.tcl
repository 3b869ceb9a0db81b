# Routed timing at each corner

set reports $::env(REPORTS_DIR)
set fields {slew cap input net fanout}

# Confirm that every path is constrained
check_setup -verbose > $reports/6_check_setup.rpt

# Check setup and hold at both corners
foreach scene {slow fast} {
  report_checks -path_delay max -scenes $scene -fields $fields -digits 4 \
    -format full_clock_expanded > $reports/6_setup_$scene.rpt
  report_checks -path_delay min -scenes $scene -fields $fields -digits 4 \
    -format full_clock_expanded > $reports/6_hold_$scene.rpt
}
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/6_electrical.rpt
