* shared digital primitives of the behavioural blocks
.model beh_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model beh_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=20p t_fall=20p)
.model beh_tff d_tff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=1p fall_delay=1p)
.model beh_dff d_dff(clk_delay=30p set_delay=30p reset_delay=30p ic=0 rise_delay=1p fall_delay=1p)
.model beh_reset d_and(rise_delay=100p fall_delay=20p input_load=1f)
.model beh_inv d_inverter(rise_delay=1p fall_delay=1p input_load=1f)
