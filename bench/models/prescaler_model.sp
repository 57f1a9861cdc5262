* behavioural divide-by-4
.subckt prescaler vdd vss clk rst q qb
ain [clk] [clock] prescaler_model_adc
.model prescaler_model_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
adiv clock divided prescaler_model_div
.model prescaler_model_div d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=10e-12 fall_delay=10e-12)
ainv divided divided_b prescaler_model_inv
.model prescaler_model_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
aout [divided divided_b] [q qb] prescaler_model_dac
.model prescaler_model_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends prescaler
