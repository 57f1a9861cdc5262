* behavioural divide-by-4, 5 or 6, set by the loop bench's .param value divide
.subckt counter vdd vss clk n_sel1 n_sel0 div div_b
ain [clk] [clock] counter_model_adc
.model counter_model_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
adiv clock divided counter_model_div
.model counter_model_div d_fdiv(div_factor={divide/4} high_cycles={floor(divide/8)} i_count=0 rise_delay=10e-12 fall_delay=10e-12)
ainv divided divided_b counter_model_inv
.model counter_model_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
aout [divided divided_b] [div div_b] counter_model_dac
.model counter_model_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends counter
