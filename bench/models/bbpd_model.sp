* behavioural detector: div sampled at the ref rising edge, retimed on the falling edge
.subckt bbpd vdd vss ref div div_b early
ain [ref div] [ref_d div_d] bbpd_model_adc
.model bbpd_model_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
ainv ref_d ref_b bbpd_model_inv
.model bbpd_model_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
asample div_d ref_d nset nreset sampled sampled_b bbpd_model_ff
aretime sampled ref_b nset nreset early_d early_b bbpd_model_ff
.model bbpd_model_ff d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 ic=0 rise_delay=5e-12 fall_delay=5e-12)
aset nset bbpd_model_low
areset nreset bbpd_model_low
.model bbpd_model_low d_pulldown(load=0)
aout [early_d] [early] bbpd_model_dac
.model bbpd_model_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends bbpd
