# Antenna repair after detailed routing

# Reroute with fresh pin access
# The first pass reuses the access points of global routing. A diode added here has none, and a
# rerun with -no_pin_access aborted on it, so each rerun finds them again.
set passes 0
while {[check_antennas] && $passes < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT)} {
    repair_antennas
    detailed_route -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt \
        -output_maze $::env(RESULTS_DIR)/maze.log -droute_end_iter 64 -verbose 1
    incr passes
}
