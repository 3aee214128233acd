read_db $::env(RESULTS)/6_final.odb

# DRC AND ANTENNAS
# The router's own count comes before the fill cells, so the final block is checked again.
drt::check_drc -output_file $::env(DRC_REPORT)
check_antennas -report_file $::env(ANTENNA_REPORT)
