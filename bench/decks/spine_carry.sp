spine_carry delay line and trunk B through coarse carries at a 3 GHz spine clock
* the bench script adds the corner header, the cells, the parameters and the presets below the title
* each code pin holds level_<pin>_<k> during step k, which starts at first_step + k * step_time

vsupply vdd 0 {vdd}

* root clock: a source impedance and two inverters, the last of the divider's output size
vclock clock_source 0 pulse(0 {vdd} 20p 15p 15p {period/2-15p} {period})
rclock clock_source clock_in {500*rscale}
cclock clock_in 0 {1f*cscale}
Nroot1 root_b clock_in vdd vdd pmos_lvt l=20n nfin=2
Nroot2 root_b clock_in 0 0 nmos_lvt l=20n nfin=2
Nroot3 root root_b vdd vdd pmos_lvt l=20n nfin=6
Nroot4 root root_b 0 0 nmos_lvt l=20n nfin=6
croot_b root_b 0 {0.15f*wscale}

* code pins held from the reference domain, and the load toggle once per step
vcoarse3 coarse3_source 0 pwl(0 {level_coarse3_0}
+ {first_step+1*step_time} {level_coarse3_0} {first_step+1*step_time+15p} {level_coarse3_1}
+ {first_step+2*step_time} {level_coarse3_1} {first_step+2*step_time+15p} {level_coarse3_2}
+ {first_step+3*step_time} {level_coarse3_2} {first_step+3*step_time+15p} {level_coarse3_3}
+ {first_step+4*step_time} {level_coarse3_3} {first_step+4*step_time+15p} {level_coarse3_4}
+ {first_step+5*step_time} {level_coarse3_4} {first_step+5*step_time+15p} {level_coarse3_5}
+ {first_step+6*step_time} {level_coarse3_5} {first_step+6*step_time+15p} {level_coarse3_6})
rcoarse3 coarse3_source coarse3 {500*rscale}
vcoarse2 coarse2_source 0 pwl(0 {level_coarse2_0}
+ {first_step+1*step_time} {level_coarse2_0} {first_step+1*step_time+15p} {level_coarse2_1}
+ {first_step+2*step_time} {level_coarse2_1} {first_step+2*step_time+15p} {level_coarse2_2}
+ {first_step+3*step_time} {level_coarse2_2} {first_step+3*step_time+15p} {level_coarse2_3}
+ {first_step+4*step_time} {level_coarse2_3} {first_step+4*step_time+15p} {level_coarse2_4}
+ {first_step+5*step_time} {level_coarse2_4} {first_step+5*step_time+15p} {level_coarse2_5}
+ {first_step+6*step_time} {level_coarse2_5} {first_step+6*step_time+15p} {level_coarse2_6})
rcoarse2 coarse2_source coarse2 {500*rscale}
vcoarse1 coarse1_source 0 pwl(0 {level_coarse1_0}
+ {first_step+1*step_time} {level_coarse1_0} {first_step+1*step_time+15p} {level_coarse1_1}
+ {first_step+2*step_time} {level_coarse1_1} {first_step+2*step_time+15p} {level_coarse1_2}
+ {first_step+3*step_time} {level_coarse1_2} {first_step+3*step_time+15p} {level_coarse1_3}
+ {first_step+4*step_time} {level_coarse1_3} {first_step+4*step_time+15p} {level_coarse1_4}
+ {first_step+5*step_time} {level_coarse1_4} {first_step+5*step_time+15p} {level_coarse1_5}
+ {first_step+6*step_time} {level_coarse1_5} {first_step+6*step_time+15p} {level_coarse1_6})
rcoarse1 coarse1_source coarse1 {500*rscale}
vcoarse0 coarse0_source 0 pwl(0 {level_coarse0_0}
+ {first_step+1*step_time} {level_coarse0_0} {first_step+1*step_time+15p} {level_coarse0_1}
+ {first_step+2*step_time} {level_coarse0_1} {first_step+2*step_time+15p} {level_coarse0_2}
+ {first_step+3*step_time} {level_coarse0_2} {first_step+3*step_time+15p} {level_coarse0_3}
+ {first_step+4*step_time} {level_coarse0_3} {first_step+4*step_time+15p} {level_coarse0_4}
+ {first_step+5*step_time} {level_coarse0_4} {first_step+5*step_time+15p} {level_coarse0_5}
+ {first_step+6*step_time} {level_coarse0_5} {first_step+6*step_time+15p} {level_coarse0_6})
rcoarse0 coarse0_source coarse0 {500*rscale}
vfine7 fine7_source 0 pwl(0 {level_fine7_0}
+ {first_step+1*step_time} {level_fine7_0} {first_step+1*step_time+15p} {level_fine7_1}
+ {first_step+2*step_time} {level_fine7_1} {first_step+2*step_time+15p} {level_fine7_2}
+ {first_step+3*step_time} {level_fine7_2} {first_step+3*step_time+15p} {level_fine7_3}
+ {first_step+4*step_time} {level_fine7_3} {first_step+4*step_time+15p} {level_fine7_4}
+ {first_step+5*step_time} {level_fine7_4} {first_step+5*step_time+15p} {level_fine7_5}
+ {first_step+6*step_time} {level_fine7_5} {first_step+6*step_time+15p} {level_fine7_6})
rfine7 fine7_source fine7 {500*rscale}
vfine6 fine6_source 0 pwl(0 {level_fine6_0}
+ {first_step+1*step_time} {level_fine6_0} {first_step+1*step_time+15p} {level_fine6_1}
+ {first_step+2*step_time} {level_fine6_1} {first_step+2*step_time+15p} {level_fine6_2}
+ {first_step+3*step_time} {level_fine6_2} {first_step+3*step_time+15p} {level_fine6_3}
+ {first_step+4*step_time} {level_fine6_3} {first_step+4*step_time+15p} {level_fine6_4}
+ {first_step+5*step_time} {level_fine6_4} {first_step+5*step_time+15p} {level_fine6_5}
+ {first_step+6*step_time} {level_fine6_5} {first_step+6*step_time+15p} {level_fine6_6})
rfine6 fine6_source fine6 {500*rscale}
vfine5 fine5_source 0 pwl(0 {level_fine5_0}
+ {first_step+1*step_time} {level_fine5_0} {first_step+1*step_time+15p} {level_fine5_1}
+ {first_step+2*step_time} {level_fine5_1} {first_step+2*step_time+15p} {level_fine5_2}
+ {first_step+3*step_time} {level_fine5_2} {first_step+3*step_time+15p} {level_fine5_3}
+ {first_step+4*step_time} {level_fine5_3} {first_step+4*step_time+15p} {level_fine5_4}
+ {first_step+5*step_time} {level_fine5_4} {first_step+5*step_time+15p} {level_fine5_5}
+ {first_step+6*step_time} {level_fine5_5} {first_step+6*step_time+15p} {level_fine5_6})
rfine5 fine5_source fine5 {500*rscale}
vfine4 fine4_source 0 pwl(0 {level_fine4_0}
+ {first_step+1*step_time} {level_fine4_0} {first_step+1*step_time+15p} {level_fine4_1}
+ {first_step+2*step_time} {level_fine4_1} {first_step+2*step_time+15p} {level_fine4_2}
+ {first_step+3*step_time} {level_fine4_2} {first_step+3*step_time+15p} {level_fine4_3}
+ {first_step+4*step_time} {level_fine4_3} {first_step+4*step_time+15p} {level_fine4_4}
+ {first_step+5*step_time} {level_fine4_4} {first_step+5*step_time+15p} {level_fine4_5}
+ {first_step+6*step_time} {level_fine4_5} {first_step+6*step_time+15p} {level_fine4_6})
rfine4 fine4_source fine4 {500*rscale}
vfine3 fine3_source 0 pwl(0 {level_fine3_0}
+ {first_step+1*step_time} {level_fine3_0} {first_step+1*step_time+15p} {level_fine3_1}
+ {first_step+2*step_time} {level_fine3_1} {first_step+2*step_time+15p} {level_fine3_2}
+ {first_step+3*step_time} {level_fine3_2} {first_step+3*step_time+15p} {level_fine3_3}
+ {first_step+4*step_time} {level_fine3_3} {first_step+4*step_time+15p} {level_fine3_4}
+ {first_step+5*step_time} {level_fine3_4} {first_step+5*step_time+15p} {level_fine3_5}
+ {first_step+6*step_time} {level_fine3_5} {first_step+6*step_time+15p} {level_fine3_6})
rfine3 fine3_source fine3 {500*rscale}
vfine2 fine2_source 0 pwl(0 {level_fine2_0}
+ {first_step+1*step_time} {level_fine2_0} {first_step+1*step_time+15p} {level_fine2_1}
+ {first_step+2*step_time} {level_fine2_1} {first_step+2*step_time+15p} {level_fine2_2}
+ {first_step+3*step_time} {level_fine2_2} {first_step+3*step_time+15p} {level_fine2_3}
+ {first_step+4*step_time} {level_fine2_3} {first_step+4*step_time+15p} {level_fine2_4}
+ {first_step+5*step_time} {level_fine2_4} {first_step+5*step_time+15p} {level_fine2_5}
+ {first_step+6*step_time} {level_fine2_5} {first_step+6*step_time+15p} {level_fine2_6})
rfine2 fine2_source fine2 {500*rscale}
vfine1 fine1_source 0 pwl(0 {level_fine1_0}
+ {first_step+1*step_time} {level_fine1_0} {first_step+1*step_time+15p} {level_fine1_1}
+ {first_step+2*step_time} {level_fine1_1} {first_step+2*step_time+15p} {level_fine1_2}
+ {first_step+3*step_time} {level_fine1_2} {first_step+3*step_time+15p} {level_fine1_3}
+ {first_step+4*step_time} {level_fine1_3} {first_step+4*step_time+15p} {level_fine1_4}
+ {first_step+5*step_time} {level_fine1_4} {first_step+5*step_time+15p} {level_fine1_5}
+ {first_step+6*step_time} {level_fine1_5} {first_step+6*step_time+15p} {level_fine1_6})
rfine1 fine1_source fine1 {500*rscale}
vfine0 fine0_source 0 pwl(0 {level_fine0_0}
+ {first_step+1*step_time} {level_fine0_0} {first_step+1*step_time+15p} {level_fine0_1}
+ {first_step+2*step_time} {level_fine0_1} {first_step+2*step_time+15p} {level_fine0_2}
+ {first_step+3*step_time} {level_fine0_2} {first_step+3*step_time+15p} {level_fine0_3}
+ {first_step+4*step_time} {level_fine0_3} {first_step+4*step_time+15p} {level_fine0_4}
+ {first_step+5*step_time} {level_fine0_4} {first_step+5*step_time+15p} {level_fine0_5}
+ {first_step+6*step_time} {level_fine0_5} {first_step+6*step_time+15p} {level_fine0_6})
rfine0 fine0_source fine0 {500*rscale}
vload load_source 0 pulse(0 {vdd} {load_delay} 15p 15p {step_time-15p} {2*step_time})
rload load_source load {500*rscale}
vstart start 0 0

xline vdd 0 root coarse3 coarse2 coarse1 coarse0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 load start out delay_line
xtrunk vdd 0 out end trunk_b

.tran 1p {stop} 0 {max_step} uic
.control
set numdgt=16
run
wrdata wave.txt v(root) v(out) v(end) v(load)
rusage time
.endc
.end
