# Power of the routed logic at the typical corner

set results $::env(LEYPHASE_RESULTS)
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Read the typical corner and the routed layout
read_liberty $lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $results/6_final.odb

# Constrain, then run the clocks as in lock at 992 MHz
set ::clock_tree_built 1
source $::env(LEYPHASE_SDC)
create_clock -name ref_clk -period 31.25 [get_ports ref_clk]
create_clock -name pcnt -period [expr {8000.0 / 992.0}] [get_ports pcnt]
create_clock -name fb -period 31.25 [get_ports fb]
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
report_clock_properties

# Set the switching activity
# Every net but the clocks gets 0.1 toggles a reference cycle (3.2 per us). In lock the register file
# is left alone, and only the synchronizers, the lock detector and the window counts move. Propagation
# is not used, because OpenSTA adds up the toggle densities through the XOR trees of the sequencer and
# gave nets many toggles a cycle. This OpenSTA lets -global override -pins and -input_ports, so the
# pcnt counters' own nets (about 0.2 toggles a pcnt cycle) read low and the still SoC inputs read high.
set_power_activity -global -density 0.0032

# Report
report_power -digits 6
lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
puts [format "power_mw = %.4f" [expr {$total * 1e3}]]
