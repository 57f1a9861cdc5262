* behavioural divide-by-4 on the rising clock edge, with delays from the bridge's reading of clk to the start of
* the q edge

* Defaults from the settling run's divider fit at tt, N = 20. A later .param line replaces them, and the settling
* run gives its own corner's.
.param prescaler_rise_delay=21.21p prescaler_fall_delay=16.94p

.subckt prescaler vdd vss clk rst q qb
ain [clk] [clock] prescaler_model_adc
.model prescaler_model_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
adiv clock divided prescaler_model_div
.model prescaler_model_div d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay={prescaler_rise_delay}
+ fall_delay={prescaler_fall_delay})
ainv divided divided_b prescaler_model_inv
.model prescaler_model_inv d_inverter(rise_delay=1p fall_delay=1p)

* short edges, so the counter model reads div4 near its mid-rail crossing
aout [divided divided_b] [q qb] prescaler_model_dac
.model prescaler_model_dac dac_bridge(out_low=0 out_high={vdd} t_rise=1p t_fall=1p)
.ends prescaler
