* behavioural primitives: thresholds at vdd/2, 1 ps logic delays, 12 ps output edges
.model bhv_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model bhv_out dac_bridge(out_low=0 out_high={vdd} t_rise=12e-12 t_fall=12e-12)
.model bhv_dff d_dff(clk_delay=8e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model bhv_dff_slow d_dff(clk_delay=20e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model bhv_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model bhv_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model bhv_or d_or(rise_delay=1e-12 fall_delay=1e-12)
