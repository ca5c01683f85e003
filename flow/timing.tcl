# Final timing of the routed logic

set results $::env(LEYPHASE_RESULTS)
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Read both corners and the routed layout
define_corners slow fast
read_liberty -corner slow $lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb

# Constrain against the built tree
set ::clock_tree_built 1
source $::env(LEYPHASE_SDC)

# Annotate the extraction at both corners
# The flow extracts one nominal SPEF, so both corners read the same one.
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# Check that every endpoint is constrained
check_setup -verbose

# Report the worst paths of each corner
foreach corner {slow fast} {
    puts "corner $corner"
    report_checks -path_delay max -scenes $corner -fields {fanout cap slew} -digits 3
    report_checks -path_delay min -scenes $corner -fields {fanout cap slew} -digits 3
    report_check_types -scenes $corner -max_slew -max_capacitance -max_fanout -violators
}

# Print the worst slack of each corner
foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    foreach {check side} {setup max hold min} {
        set slack [sta::time_sta_ui [sta::worst_slack_scene $scene $side]]
        puts [format "%s_slack_%s_ns = %.4f" $check $corner $slack]
    }
}

# Count the logic cells, leaving out taps, fillers and diodes
set cells 0
set area 0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE"} continue
    incr cells
    incr area [expr {[$master getWidth] * [$master getHeight]}]
}
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
puts "logic_cells = $cells"
puts [format "logic_area_um2 = %.1f" [expr {double($area) / $micron / $micron}]]
