* behavioural dco: frequency from the codes, with the loop bench's .param values model_fzero, model_ratio and
* model_unit
.subckt dco vdd vss vbp band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ dither out

* code decode at half rail
Bband band vss v = 'u(v(band0)-vdd/2) + 2*u(v(band1)-vdd/2) + 4*u(v(band2)-vdd/2) + 8*u(v(band3)-vdd/2) + 16*u(v(band4)-vdd/2)'
Bfine fine vss v = '8*(u(v(fine9)-vdd/2) + u(v(fine8)-vdd/2) + u(v(fine7)-vdd/2) + u(v(fine6)-vdd/2) + u(v(fine5)-vdd/2) + u(v(fine4)-vdd/2) + u(v(fine3)-vdd/2)) + 4*u(v(fine2)-vdd/2) + 2*u(v(fine1)-vdd/2) + u(v(fine0)-vdd/2) + u(v(dither)-vdd/2)'

* control in GHz
Bcontrol control vss v = '1e-9*model_fzero*pow(model_ratio, v(band))*(1 + model_unit*v(fine))'
aosc control clock dco_model_osc
.model dco_model_osc d_osc(cntl_array=[0 1 20] freq_array=[1e9 1e9 20e9] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
aout [clock] [out] dco_model_dac
.model dco_model_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends dco
