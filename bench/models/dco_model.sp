* behavioural dco: the fitted periods of one band against the fine code, set by the bench's .param values
* dco_frequency0 to dco_frequency63 (Hz) and dco_dither_unit (fine units); the band code is not read
.subckt dco vdd vss vbp band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ dither out

* code decode at half rail
Bcontrol control vss v = '8*(u(v(fine9)-vdd/2) + u(v(fine8)-vdd/2) + u(v(fine7)-vdd/2) + u(v(fine6)-vdd/2)
+ + u(v(fine5)-vdd/2) + u(v(fine4)-vdd/2) + u(v(fine3)-vdd/2)) + 4*u(v(fine2)-vdd/2) + 2*u(v(fine1)-vdd/2)
+ + u(v(fine0)-vdd/2) + {dco_dither_unit}*u(v(dither)-vdd/2)'

* d_osc interpolates the frequency linearly between codes, and past fine 63 it extends the last step
.model dco_model_osc d_osc(duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12
+ cntl_array=[0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
+ 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
+ 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47
+ 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63]
+ freq_array=[{dco_frequency0} {dco_frequency1} {dco_frequency2} {dco_frequency3} {dco_frequency4} {dco_frequency5} {dco_frequency6} {dco_frequency7}
+ {dco_frequency8} {dco_frequency9} {dco_frequency10} {dco_frequency11} {dco_frequency12} {dco_frequency13} {dco_frequency14} {dco_frequency15}
+ {dco_frequency16} {dco_frequency17} {dco_frequency18} {dco_frequency19} {dco_frequency20} {dco_frequency21} {dco_frequency22} {dco_frequency23}
+ {dco_frequency24} {dco_frequency25} {dco_frequency26} {dco_frequency27} {dco_frequency28} {dco_frequency29} {dco_frequency30} {dco_frequency31}
+ {dco_frequency32} {dco_frequency33} {dco_frequency34} {dco_frequency35} {dco_frequency36} {dco_frequency37} {dco_frequency38} {dco_frequency39}
+ {dco_frequency40} {dco_frequency41} {dco_frequency42} {dco_frequency43} {dco_frequency44} {dco_frequency45} {dco_frequency46} {dco_frequency47}
+ {dco_frequency48} {dco_frequency49} {dco_frequency50} {dco_frequency51} {dco_frequency52} {dco_frequency53} {dco_frequency54} {dco_frequency55}
+ {dco_frequency56} {dco_frequency57} {dco_frequency58} {dco_frequency59} {dco_frequency60} {dco_frequency61} {dco_frequency62} {dco_frequency63}])
aosc control clock dco_model_osc

* The prescaler model's bridge reads the edge at the first time point past mid-rail, so the edge is the
* shortest that XSPICE takes (1 ps). With a 10 ps edge the reading came up to one maximum step late.
aout [clock] [out] dco_model_dac
.model dco_model_dac dac_bridge(out_low=0 out_high={vdd} t_rise=1p t_fall=1p)
.ends dco
