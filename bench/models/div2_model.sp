* behavioural divide-by-2; in the settling run div2 only loads the DCO, whose model output ignores any load
.subckt div2 vdd vss clk q
ain [clk] [clock] div2_model_adc
.model div2_model_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
adiv clock divided div2_model_div
.model div2_model_div d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=10p fall_delay=10p)
aout [divided] [q] div2_model_dac
.model div2_model_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.ends div2
