# Routed timing at each corner

set reports $::env(REPORTS_DIR)
set fields {slew cap input net fanout}

# Confirm that every path is constrained
check_setup -verbose > $reports/6_check_setup.rpt

# Check setup at the slow corner and hold at the fast one
report_checks -path_delay max -scenes slow -fields $fields -digits 4 \
  -format full_clock_expanded > $reports/6_setup_slow.rpt
report_checks -path_delay min -scenes fast -fields $fields -digits 4 \
  -format full_clock_expanded > $reports/6_hold_fast.rpt

# Keep the other two for reference
report_checks -path_delay min -scenes slow -fields $fields -digits 4 > $reports/6_hold_slow.rpt
report_checks -path_delay max -scenes fast -fields $fields -digits 4 > $reports/6_setup_fast.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/6_electrical.rpt
