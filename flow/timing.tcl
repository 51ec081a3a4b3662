read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_RESULTS)/6_final.odb
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_RESULTS)/6_final.spef

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CONSTRAINTS
# rst_n is asynchronous and has no input delay on purpose, so that one check is left out.
set prefix $::env(TIMING_REPORT)
if {![check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks \
        > $prefix.setup.rpt]} {
  puts stderr "check_setup failed, see $prefix.setup.rpt"
  exit 1
}
report_parasitic_annotation -report_unannotated > $prefix.parasitics.rpt

# PATHS
# One path to every endpoint, because the paths of a group do not come sorted by slack.
report_checks -path_delay max -group_path_count 10000 -endpoint_path_count 1 -digits 4 > $prefix.max.rpt
report_checks -path_delay min -group_path_count 10000 -endpoint_path_count 1 -digits 4 > $prefix.min.rpt
