# Leyphase logic constraints

source /opt/signoff/sdc.tcl

# Periods at the top band
# pcnt and fb are timed at the fastest VCO that the vco bench finds at any corner (2187.9 MHz at fast),
# divided by 8 and by the least N of 16, although lock never runs above 992 MHz.
set ref_period 31.25
set pcnt_period 3.65
set fb_period 7.3

# Clocks
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name pcnt -period $pcnt_period [get_ports pcnt]
create_clock -name fb -period $fb_period [get_ports fb]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# SoC ports in the reference domain
# The SoC launches and samples on the reference edge, so 30 % of the period is left to it at each side.
set outside [at_mean_arrival ref_clk]
set soc_inputs [get_ports {write address[*] wdata[*] rstb}]
set_input_delay {*}$outside -max [expr {0.3 * $ref_period}] $soc_inputs
set_input_delay {*}$outside -min 0 $soc_inputs
set_output_delay {*}$outside -max [expr {0.3 * $ref_period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# Gray counts into the reference domain
# Every count crosses as a registered Gray code into two flops. The skew between its bits must stay
# under one period of the launching clock, so that the reader never sees two codes mixed.
set_max_delay -ignore_clock_latency -from [get_clocks pcnt] -to [get_clocks ref_clk] $pcnt_period
set_false_path -hold -from [get_clocks pcnt] -to [get_clocks ref_clk]
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref_clk] $fb_period
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]

# Reference watchdog in the pcnt domain
# A toggle of every reference edge and the phase generator's release enter the pcnt domain as single
# bits, the toggle into two flops. Each must arrive within one pcnt period, so that the watchdog's 16
# cycles keep their margin over one reference period and the synchronizer. The watchdog's flag returns
# into a reset synchronizer under the pcnt to ref_clk bound above.
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks pcnt] $pcnt_period
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks pcnt]

# Raw reset of the pcnt and fb counters
# The counters leave reset on any edge of their own clock, because only differences of their counts are
# read. The reference side stays in reset for two more reference edges, so the raw reset only needs to
# reach every counter flop within one reference period, and has no removal check.
set_max_delay -ignore_clock_latency -from [get_ports rstb] -to [get_clocks {pcnt fb}] $ref_period
set_false_path -hold -from [get_ports rstb] -to [get_clocks {pcnt fb}]
