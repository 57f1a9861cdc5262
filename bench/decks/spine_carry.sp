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
vfine15 fine15_source 0 pwl(0 {level_fine15_0}
+ {first_step+1*step_time} {level_fine15_0} {first_step+1*step_time+15p} {level_fine15_1}
+ {first_step+2*step_time} {level_fine15_1} {first_step+2*step_time+15p} {level_fine15_2}
+ {first_step+3*step_time} {level_fine15_2} {first_step+3*step_time+15p} {level_fine15_3}
+ {first_step+4*step_time} {level_fine15_3} {first_step+4*step_time+15p} {level_fine15_4}
+ {first_step+5*step_time} {level_fine15_4} {first_step+5*step_time+15p} {level_fine15_5}
+ {first_step+6*step_time} {level_fine15_5} {first_step+6*step_time+15p} {level_fine15_6})
rfine15 fine15_source fine15 {500*rscale}
vfine14 fine14_source 0 pwl(0 {level_fine14_0}
+ {first_step+1*step_time} {level_fine14_0} {first_step+1*step_time+15p} {level_fine14_1}
+ {first_step+2*step_time} {level_fine14_1} {first_step+2*step_time+15p} {level_fine14_2}
+ {first_step+3*step_time} {level_fine14_2} {first_step+3*step_time+15p} {level_fine14_3}
+ {first_step+4*step_time} {level_fine14_3} {first_step+4*step_time+15p} {level_fine14_4}
+ {first_step+5*step_time} {level_fine14_4} {first_step+5*step_time+15p} {level_fine14_5}
+ {first_step+6*step_time} {level_fine14_5} {first_step+6*step_time+15p} {level_fine14_6})
rfine14 fine14_source fine14 {500*rscale}
vfine13 fine13_source 0 pwl(0 {level_fine13_0}
+ {first_step+1*step_time} {level_fine13_0} {first_step+1*step_time+15p} {level_fine13_1}
+ {first_step+2*step_time} {level_fine13_1} {first_step+2*step_time+15p} {level_fine13_2}
+ {first_step+3*step_time} {level_fine13_2} {first_step+3*step_time+15p} {level_fine13_3}
+ {first_step+4*step_time} {level_fine13_3} {first_step+4*step_time+15p} {level_fine13_4}
+ {first_step+5*step_time} {level_fine13_4} {first_step+5*step_time+15p} {level_fine13_5}
+ {first_step+6*step_time} {level_fine13_5} {first_step+6*step_time+15p} {level_fine13_6})
rfine13 fine13_source fine13 {500*rscale}
vfine12 fine12_source 0 pwl(0 {level_fine12_0}
+ {first_step+1*step_time} {level_fine12_0} {first_step+1*step_time+15p} {level_fine12_1}
+ {first_step+2*step_time} {level_fine12_1} {first_step+2*step_time+15p} {level_fine12_2}
+ {first_step+3*step_time} {level_fine12_2} {first_step+3*step_time+15p} {level_fine12_3}
+ {first_step+4*step_time} {level_fine12_3} {first_step+4*step_time+15p} {level_fine12_4}
+ {first_step+5*step_time} {level_fine12_4} {first_step+5*step_time+15p} {level_fine12_5}
+ {first_step+6*step_time} {level_fine12_5} {first_step+6*step_time+15p} {level_fine12_6})
rfine12 fine12_source fine12 {500*rscale}
vfine11 fine11_source 0 pwl(0 {level_fine11_0}
+ {first_step+1*step_time} {level_fine11_0} {first_step+1*step_time+15p} {level_fine11_1}
+ {first_step+2*step_time} {level_fine11_1} {first_step+2*step_time+15p} {level_fine11_2}
+ {first_step+3*step_time} {level_fine11_2} {first_step+3*step_time+15p} {level_fine11_3}
+ {first_step+4*step_time} {level_fine11_3} {first_step+4*step_time+15p} {level_fine11_4}
+ {first_step+5*step_time} {level_fine11_4} {first_step+5*step_time+15p} {level_fine11_5}
+ {first_step+6*step_time} {level_fine11_5} {first_step+6*step_time+15p} {level_fine11_6})
rfine11 fine11_source fine11 {500*rscale}
vfine10 fine10_source 0 pwl(0 {level_fine10_0}
+ {first_step+1*step_time} {level_fine10_0} {first_step+1*step_time+15p} {level_fine10_1}
+ {first_step+2*step_time} {level_fine10_1} {first_step+2*step_time+15p} {level_fine10_2}
+ {first_step+3*step_time} {level_fine10_2} {first_step+3*step_time+15p} {level_fine10_3}
+ {first_step+4*step_time} {level_fine10_3} {first_step+4*step_time+15p} {level_fine10_4}
+ {first_step+5*step_time} {level_fine10_4} {first_step+5*step_time+15p} {level_fine10_5}
+ {first_step+6*step_time} {level_fine10_5} {first_step+6*step_time+15p} {level_fine10_6})
rfine10 fine10_source fine10 {500*rscale}
vfine9 fine9_source 0 pwl(0 {level_fine9_0}
+ {first_step+1*step_time} {level_fine9_0} {first_step+1*step_time+15p} {level_fine9_1}
+ {first_step+2*step_time} {level_fine9_1} {first_step+2*step_time+15p} {level_fine9_2}
+ {first_step+3*step_time} {level_fine9_2} {first_step+3*step_time+15p} {level_fine9_3}
+ {first_step+4*step_time} {level_fine9_3} {first_step+4*step_time+15p} {level_fine9_4}
+ {first_step+5*step_time} {level_fine9_4} {first_step+5*step_time+15p} {level_fine9_5}
+ {first_step+6*step_time} {level_fine9_5} {first_step+6*step_time+15p} {level_fine9_6})
rfine9 fine9_source fine9 {500*rscale}
vfine8 fine8_source 0 pwl(0 {level_fine8_0}
+ {first_step+1*step_time} {level_fine8_0} {first_step+1*step_time+15p} {level_fine8_1}
+ {first_step+2*step_time} {level_fine8_1} {first_step+2*step_time+15p} {level_fine8_2}
+ {first_step+3*step_time} {level_fine8_2} {first_step+3*step_time+15p} {level_fine8_3}
+ {first_step+4*step_time} {level_fine8_3} {first_step+4*step_time+15p} {level_fine8_4}
+ {first_step+5*step_time} {level_fine8_4} {first_step+5*step_time+15p} {level_fine8_5}
+ {first_step+6*step_time} {level_fine8_5} {first_step+6*step_time+15p} {level_fine8_6})
rfine8 fine8_source fine8 {500*rscale}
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

xline vdd 0 root coarse3 coarse2 coarse1 coarse0 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 load start out delay_line
xtrunk vdd 0 out end trunk_b

.tran 1p {stop} 0 {max_step} uic
.control
set numdgt=16
run
wrdata wave.txt v(root) v(out) v(end) v(load)
rusage time
.endc
.end
