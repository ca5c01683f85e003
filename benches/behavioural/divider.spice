* Behavioural feedback divider for the fallback loop route
* The ratio comes from the deck's fit_n, because a digital model can't read the p pins, and rstb is
* ignored, so the loop bench takes its phase from the first feedback edge it sees.
.subckt divider fin p3 p2 p1 p0 rstb fb vdd vss
a_input [fin] [fin_digital] input_bridge
.model input_bridge adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1e-12 fall_delay=1e-12)
a_divide fin_digital fb_digital ratio
.model ratio d_fdiv(div_factor={fit_n} high_cycles={floor(fit_n / 2)} i_count=0 rise_delay=1e-12 fall_delay=1e-12)
a_output [fb_digital] [fb] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends
