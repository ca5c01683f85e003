* Behavioural VCO for the fallback loop route
* The loop bench fits five points of the calibrated band (fit_v0..fit_v4, fit_f0..fit_f4) to the
* transistor VCO of the same corner.
.subckt vco en vctrl band2 band1 band0 ib_v2i ib_amp ib_ring clk vdd vss
a_oscillator vctrl clk_digital oscillator
.model oscillator d_osc(cntl_array=[{fit_v0} {fit_v1} {fit_v2} {fit_v3} {fit_v4}]
+ freq_array=[{fit_f0} {fit_f1} {fit_f2} {fit_f3} {fit_f4}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)

* full-swing clock with edges like clkbuf's
a_output [clk_digital] [clk] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.ends
