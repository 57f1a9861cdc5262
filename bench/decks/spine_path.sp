spine_path dco clock through div2, both delay lines and both trunks into the skew comparator

* supplies of the dco output stage, the spine and the comparator
vdco dco_supply 0 {vdd*scale}
vspine spine_supply 0 {vdd*scale}
vcompare compare_supply 0 {vdd*scale}

* dco output stage through its source impedance
vclock clock_source 0 pulse(0 {vdd*scale} {clock_delay} 15p 15p {dco_period/2-15p} {dco_period})
rclock clock_source clock_in {500*rscale}
cclock clock_in 0 {1f*cscale}
Ndco1n dco1 clock_in 0 0 nmos_lvt l=20n nfin=4
Ndco1p dco1 clock_in dco_supply dco_supply pmos_lvt l=20n nfin=2
Ndco2n dco2 dco1 0 0 nmos_lvt l=20n nfin=6
Ndco2p dco2 dco1 dco_supply dco_supply pmos_lvt l=20n nfin=8
Ndco3n dco dco2 0 0 nmos_lvt l=20n nfin=8
Ndco3p dco dco2 dco_supply dco_supply pmos_lvt l=20n nfin=10
cdco1 dco1 0 {0.15f*wscale}
cdco2 dco2 0 {0.15f*wscale}
cdco dco 0 {1f*cscale}

* prescaler clock input beside div2 (twelve nmos and ten pmos gate fins)
Nprescaler_n prescaler_load dco 0 0 nmos_lvt l=20n nfin=12
Nprescaler_p prescaler_load dco dco_supply dco_supply pmos_lvt l=20n nfin=10
cprescaler_load prescaler_load 0 {0.15f*wscale}

xdivider spine_supply 0 dco root div2
croot root 0 {1f*cscale}

* codes held by the logic; the bench presets the code latches, so load and start stay low
va_coarse3 a_coarse3 0 {code_a_coarse3*vdd*scale}
va_coarse2 a_coarse2 0 {code_a_coarse2*vdd*scale}
va_coarse1 a_coarse1 0 {code_a_coarse1*vdd*scale}
va_coarse0 a_coarse0 0 {code_a_coarse0*vdd*scale}
va_fine15 a_fine15 0 {code_a_fine15*vdd*scale}
va_fine14 a_fine14 0 {code_a_fine14*vdd*scale}
va_fine13 a_fine13 0 {code_a_fine13*vdd*scale}
va_fine12 a_fine12 0 {code_a_fine12*vdd*scale}
va_fine11 a_fine11 0 {code_a_fine11*vdd*scale}
va_fine10 a_fine10 0 {code_a_fine10*vdd*scale}
va_fine9 a_fine9 0 {code_a_fine9*vdd*scale}
va_fine8 a_fine8 0 {code_a_fine8*vdd*scale}
va_fine7 a_fine7 0 {code_a_fine7*vdd*scale}
va_fine6 a_fine6 0 {code_a_fine6*vdd*scale}
va_fine5 a_fine5 0 {code_a_fine5*vdd*scale}
va_fine4 a_fine4 0 {code_a_fine4*vdd*scale}
va_fine3 a_fine3 0 {code_a_fine3*vdd*scale}
va_fine2 a_fine2 0 {code_a_fine2*vdd*scale}
va_fine1 a_fine1 0 {code_a_fine1*vdd*scale}
va_fine0 a_fine0 0 {code_a_fine0*vdd*scale}
vb_coarse3 b_coarse3 0 {code_b_coarse3*vdd*scale}
vb_coarse2 b_coarse2 0 {code_b_coarse2*vdd*scale}
vb_coarse1 b_coarse1 0 {code_b_coarse1*vdd*scale}
vb_coarse0 b_coarse0 0 {code_b_coarse0*vdd*scale}
vb_fine15 b_fine15 0 {code_b_fine15*vdd*scale}
vb_fine14 b_fine14 0 {code_b_fine14*vdd*scale}
vb_fine13 b_fine13 0 {code_b_fine13*vdd*scale}
vb_fine12 b_fine12 0 {code_b_fine12*vdd*scale}
vb_fine11 b_fine11 0 {code_b_fine11*vdd*scale}
vb_fine10 b_fine10 0 {code_b_fine10*vdd*scale}
vb_fine9 b_fine9 0 {code_b_fine9*vdd*scale}
vb_fine8 b_fine8 0 {code_b_fine8*vdd*scale}
vb_fine7 b_fine7 0 {code_b_fine7*vdd*scale}
vb_fine6 b_fine6 0 {code_b_fine6*vdd*scale}
vb_fine5 b_fine5 0 {code_b_fine5*vdd*scale}
vb_fine4 b_fine4 0 {code_b_fine4*vdd*scale}
vb_fine3 b_fine3 0 {code_b_fine3*vdd*scale}
vb_fine2 b_fine2 0 {code_b_fine2*vdd*scale}
vb_fine1 b_fine1 0 {code_b_fine1*vdd*scale}
vb_fine0 b_fine0 0 {code_b_fine0*vdd*scale}
vload load 0 0
vstart start 0 0

xline_a spine_supply 0 root a_coarse3 a_coarse2 a_coarse1 a_coarse0 a_fine15 a_fine14 a_fine13 a_fine12 a_fine11 a_fine10 a_fine9 a_fine8 a_fine7 a_fine6 a_fine5 a_fine4 a_fine3 a_fine2 a_fine1 a_fine0 load start line_a delay_line
xline_b spine_supply 0 root b_coarse3 b_coarse2 b_coarse1 b_coarse0 b_fine15 b_fine14 b_fine13 b_fine12 b_fine11 b_fine10 b_fine9 b_fine8 b_fine7 b_fine6 b_fine5 b_fine4 b_fine3 b_fine2 b_fine1 b_fine0 load start line_b delay_line

* trunks with 20 fF of wire at each end
cnear_a line_a 0 {20f*cscale*wscale}
cnear_b line_b 0 {20f*cscale*wscale}
xtrunk_a spine_supply 0 line_a clk_a trunk_a
xtrunk_b spine_supply 0 line_b clk_b trunk_b
cfar_a clk_a 0 {20f*cscale*wscale}
cfar_b clk_b 0 {20f*cscale*wscale}

* skew comparator on the trunk ends, and the logic input on early
vswap swap 0 0
xcompare compare_supply 0 clk_a clk_b swap early skew_cmp
Nearly_n early_load early 0 0 nmos_lvt l=20n nfin=2
Nearly_p early_load early compare_supply compare_supply pmos_lvt l=20n nfin=2
cearly early 0 {1f*cscale}
cearly_load early_load 0 {0.15f*wscale}

* At ff the trapezoidal rule stopped on a time step too small in the line's select tree and at
* trunk repeaters from 40 to 110 ps, with xmu 0.4 and 0.5 alike, once the line's output stage and
* the repeaters grew, and the gear method ran. Once the line's latch clock came from its select tree,
* gear stopped at ff at 110 ps at a trunk repeater, and at 1.9 and 2.1 ns with a supply ramp or a
* 1 TOhm shunt on every node, while the trapezoidal rule ran at tt, ss and ff with normal and doubled
* wires. ngspice's default method is the trapezoidal rule.
.tran 0.1p {stop} 0 {max_step} uic
.control
set numdgt=16
run
wrdata wave.txt v(dco) v(root) v(line_a) v(line_b) v(clk_a) v(clk_b) i(vspine)
rusage time
.endc
.end
