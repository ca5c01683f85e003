* Behavioural phase generator for the fallback loop route
* Only pcnt is modelled. Every phase output carries the same divide-by-8 clock, because the settling run
* needs the count tap and the loads, not the spacing.
.subckt phasegen clk rstb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 pcnt vdd vss
a_input [clk] [clk_digital] input_bridge
.model input_bridge adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1e-12 fall_delay=1e-12)
a_divide clk_digital count_digital by_eight
.model by_eight d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
a_output [count_digital count_digital count_digital count_digital count_digital count_digital count_digital
+ count_digital count_digital] [pcnt ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends
