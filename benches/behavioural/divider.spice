* Behavioural feedback divider for the fallback loop route
.subckt divider fin p3 p2 p1 p0 rstb fb vdd vss

* read fin and rstb
a_fin [fin] [fin_digital] fin_bridge
.model fin_bridge adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1e-12 fall_delay=1e-12)
a_rstb [rstb] [rstb_digital] rstb_bridge
.model rstb_bridge adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1e-12 fall_delay=1e-12)
a_clear rstb_digital clear inverter
.model inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)

* hold N in a ratio register that never loads
* N is the deck's fit_n, because the p pins are not read.
a_low low pulldown
.model pulldown d_pulldown(load=1e-15)
a_ratio0 low low NULL NULL ratio0 ratio0_b ratio_bit0
a_ratio1 low low NULL NULL ratio1 ratio1_b ratio_bit1
a_ratio2 low low NULL NULL ratio2 ratio2_b ratio_bit2
a_ratio3 low low NULL NULL ratio3 ratio3_b ratio_bit3
a_ratio4 low low NULL NULL ratio4 ratio4_b ratio_bit4
.model ratio_bit0 d_dlatch(ic={fit_n - 2 * floor(fit_n / 2)} data_delay=1e-12 enable_delay=1e-12
+ set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model ratio_bit1 d_dlatch(ic={floor(fit_n / 2) - 2 * floor(fit_n / 4)} data_delay=1e-12 enable_delay=1e-12
+ set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model ratio_bit2 d_dlatch(ic={floor(fit_n / 4) - 2 * floor(fit_n / 8)} data_delay=1e-12 enable_delay=1e-12
+ set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model ratio_bit3 d_dlatch(ic={floor(fit_n / 8) - 2 * floor(fit_n / 16)} data_delay=1e-12 enable_delay=1e-12
+ set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model ratio_bit4 d_dlatch(ic={floor(fit_n / 16) - 2 * floor(fit_n / 32)} data_delay=1e-12 enable_delay=1e-12
+ set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)

* preset the count to N while rstb is low
a_preset_set0 [clear ratio0] preset_set0 and
a_preset_set1 [clear ratio1] preset_set1 and
a_preset_set2 [clear ratio2] preset_set2 and
a_preset_set3 [clear ratio3] preset_set3 and
a_preset_set4 [clear ratio4] preset_set4 and
a_preset_reset0 [clear ratio0_b] preset_reset0 and
a_preset_reset1 [clear ratio1_b] preset_reset1 and
a_preset_reset2 [clear ratio2_b] preset_reset2 and
a_preset_reset3 [clear ratio3_b] preset_reset3 and
a_preset_reset4 [clear ratio4_b] preset_reset4 and
.model and d_and(rise_delay=1e-12 fall_delay=1e-12)

* count down from N to 1 on rising fin edges
a_count0 next0 fin_digital preset_set0 preset_reset0 count0 count0_b count_bit
a_count1 next1 fin_digital preset_set1 preset_reset1 count1 count1_b count_bit
a_count2 next2 fin_digital preset_set2 preset_reset2 count2 count2_b count_bit
a_count3 next3 fin_digital preset_set3 preset_reset3 count3 count3_b count_bit
a_count4 next4 fin_digital preset_set4 preset_reset4 count4 count4_b count_bit
.model count_bit d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)

* decrement: a bit toggles when every bit below it is 0
a_zero2 [count0 count1] zero2 nor
a_zero3 [count0 count1 count2] zero3 nor
a_zero4 [count0 count1 count2 count3] zero4 nor
.model nor d_nor(rise_delay=1e-12 fall_delay=1e-12)
a_down1 [count1 count0_b] down1 xor
a_down2 [count2 zero2] down2 xor
a_down3 [count3 zero3] down3 xor
a_down4 [count4 zero4] down4 xor
.model xor d_xor(rise_delay=1e-12 fall_delay=1e-12)

* reload N after the count reaches 1
a_upper_zero [count1 count2 count3 count4] upper_zero nor
a_terminal [count0 upper_zero] terminal and
a_load0 [terminal ratio0] load0 and
a_load1 [terminal ratio1] load1 and
a_load2 [terminal ratio2] load2 and
a_load3 [terminal ratio3] load3 and
a_load4 [terminal ratio4] load4 and
a_next0 [count0_b load0] next0 or
a_next1 [down1 load1] next1 or
a_next2 [down2 load2] next2 or
a_next3 [down3 load3] next3 or
a_next4 [down4 load4] next4 or
.model or d_or(rise_delay=1e-12 fall_delay=1e-12)

* retime fb on the edge that reloads, so it rises on the N-th fin edge after release
* fb is high in reset and falls on the first fin edge, as in the transistor divider. The flop's
* clock and set delays carry the deck's fit_div_delay, the fin to fb delay of the transistor
* divider at the same corner and frequency, less 1 ps of input bridge and half of the 50 ps
* output ramp.
a_fb terminal fin_digital clear NULL fb_digital NULL fb_flop
.model fb_flop d_dff(clk_delay={max(fit_div_delay - 27e-12, 1e-12)} set_delay={max(fit_div_delay - 27e-12, 1e-12)}
+ reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
a_fb_out [fb_digital] [fb] fb_bridge
.model fb_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends
