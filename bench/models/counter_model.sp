* behavioural divide-by-4, 5 or 6 on the rising clock edge, set by the loop bench's .param value divide, with
* the delays and edges of div and div_b

* Defaults from the settling run's divider fit at tt, N = 20. A later .param line replaces them, and the settling
* run gives its own corner's.
.param counter_div_rise_delay=15.10p counter_div_fall_delay=19.29p counter_div_rise=12.49p counter_div_fall=10.32p
.param counter_div_b_rise_delay=21.97p counter_div_b_fall_delay=18.05p counter_div_b_rise=7.35p
+ counter_div_b_fall=7.03p counter_high_cycles={floor(divide/8)}

.subckt counter vdd vss clk n_sel1 n_sel0 div div_b
ain [clk] [clock] counter_model_adc
.model counter_model_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
adiv clock divided counter_model_div
.model counter_model_div d_fdiv(div_factor={divide/4} high_cycles={counter_high_cycles} i_count=0
+ rise_delay=1p fall_delay=1p)

* own delays and edges for each output
abuffer divided divided_true counter_model_buffer
.model counter_model_buffer d_buffer(rise_delay={counter_div_rise_delay} fall_delay={counter_div_fall_delay})
ainv divided divided_b counter_model_inv
.model counter_model_inv d_inverter(rise_delay={counter_div_b_rise_delay} fall_delay={counter_div_b_fall_delay})
aout [divided_true] [div] counter_model_div_dac
.model counter_model_div_dac dac_bridge(out_low=0 out_high={vdd} t_rise={counter_div_rise} t_fall={counter_div_fall})
aout_b [divided_b] [div_b] counter_model_div_b_dac
.model counter_model_div_b_dac dac_bridge(out_low=0 out_high={vdd} t_rise={counter_div_b_rise}
+ t_fall={counter_div_b_fall})
.ends counter
