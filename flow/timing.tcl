# ROUTED DESIGN AT ONE CORNER
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_spef $::env(RESULTS)/6_final.spef

# CONSTRAINTS
# The SDC carries the 5% derate. The SPEF is read again because the SDC sets port loads after it.
set ::clock_tree_built 1
read_sdc $::env(ENCODER_SDC)
read_spef $::env(RESULTS)/6_final.spef

# REPORT
set report [open $::env(REPORT) w]
puts $report "corner $::env(CORNER)"
puts $report "setup"
close $report
report_worst_slack -max -digits 4 >> $::env(REPORT)
set report [open $::env(REPORT) a]
puts $report "hold"
close $report
report_worst_slack -min -digits 4 >> $::env(REPORT)

report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -digits 4 -format full_clock_expanded
report_checks -path_delay min -digits 4 -format full_clock_expanded
