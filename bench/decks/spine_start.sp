spine_start delay line A and trunk A started from the unpowered state
* the bench script adds the corner header, the cells and the parameters below the title, and no presets

* supply ramp from zero; every node starts at 0 V
vsupply vdd 0 pwl(0 0 {ramp} {vdd})

* root clock: a source impedance and two inverters on the ramping supply
vclock clock_source 0 pulse(0 {vdd} {clock_delay} 15p 15p {period/2-15p} {period})
rclock clock_source clock_in {500*rscale}
cclock clock_in 0 {1f*cscale}
Nroot1 root_b clock_in vdd vdd pmos_lvt l=20n nfin=2
Nroot2 root_b clock_in 0 0 nmos_lvt l=20n nfin=2
Nroot3 root root_b vdd vdd pmos_lvt l=20n nfin=6
Nroot4 root root_b 0 0 nmos_lvt l=20n nfin=6
croot_b root_b 0 {0.15f*wscale}

* The logic's pins follow the supply while its reset holds them: start high and the reset code on
* the code pins. Start falls at release, a new code is written at code_time and load toggles at load_time.
vstart start_source 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release+15p} 0)
rstart start_source start {500*rscale}
vload load_source 0 pwl(0 0 {load_time} 0 {load_time+15p} {vdd})
rload load_source load {500*rscale}
vcoarse3 coarse3_source 0 pwl(0 0 {ramp} {level_coarse3_0} {code_time} {level_coarse3_0} {code_time+15p} {level_coarse3_1})
rcoarse3 coarse3_source coarse3 {500*rscale}
vcoarse2 coarse2_source 0 pwl(0 0 {ramp} {level_coarse2_0} {code_time} {level_coarse2_0} {code_time+15p} {level_coarse2_1})
rcoarse2 coarse2_source coarse2 {500*rscale}
vcoarse1 coarse1_source 0 pwl(0 0 {ramp} {level_coarse1_0} {code_time} {level_coarse1_0} {code_time+15p} {level_coarse1_1})
rcoarse1 coarse1_source coarse1 {500*rscale}
vcoarse0 coarse0_source 0 pwl(0 0 {ramp} {level_coarse0_0} {code_time} {level_coarse0_0} {code_time+15p} {level_coarse0_1})
rcoarse0 coarse0_source coarse0 {500*rscale}
vfine15 fine15_source 0 pwl(0 0 {ramp} {level_fine15_0} {code_time} {level_fine15_0} {code_time+15p} {level_fine15_1})
rfine15 fine15_source fine15 {500*rscale}
vfine14 fine14_source 0 pwl(0 0 {ramp} {level_fine14_0} {code_time} {level_fine14_0} {code_time+15p} {level_fine14_1})
rfine14 fine14_source fine14 {500*rscale}
vfine13 fine13_source 0 pwl(0 0 {ramp} {level_fine13_0} {code_time} {level_fine13_0} {code_time+15p} {level_fine13_1})
rfine13 fine13_source fine13 {500*rscale}
vfine12 fine12_source 0 pwl(0 0 {ramp} {level_fine12_0} {code_time} {level_fine12_0} {code_time+15p} {level_fine12_1})
rfine12 fine12_source fine12 {500*rscale}
vfine11 fine11_source 0 pwl(0 0 {ramp} {level_fine11_0} {code_time} {level_fine11_0} {code_time+15p} {level_fine11_1})
rfine11 fine11_source fine11 {500*rscale}
vfine10 fine10_source 0 pwl(0 0 {ramp} {level_fine10_0} {code_time} {level_fine10_0} {code_time+15p} {level_fine10_1})
rfine10 fine10_source fine10 {500*rscale}
vfine9 fine9_source 0 pwl(0 0 {ramp} {level_fine9_0} {code_time} {level_fine9_0} {code_time+15p} {level_fine9_1})
rfine9 fine9_source fine9 {500*rscale}
vfine8 fine8_source 0 pwl(0 0 {ramp} {level_fine8_0} {code_time} {level_fine8_0} {code_time+15p} {level_fine8_1})
rfine8 fine8_source fine8 {500*rscale}
vfine7 fine7_source 0 pwl(0 0 {ramp} {level_fine7_0} {code_time} {level_fine7_0} {code_time+15p} {level_fine7_1})
rfine7 fine7_source fine7 {500*rscale}
vfine6 fine6_source 0 pwl(0 0 {ramp} {level_fine6_0} {code_time} {level_fine6_0} {code_time+15p} {level_fine6_1})
rfine6 fine6_source fine6 {500*rscale}
vfine5 fine5_source 0 pwl(0 0 {ramp} {level_fine5_0} {code_time} {level_fine5_0} {code_time+15p} {level_fine5_1})
rfine5 fine5_source fine5 {500*rscale}
vfine4 fine4_source 0 pwl(0 0 {ramp} {level_fine4_0} {code_time} {level_fine4_0} {code_time+15p} {level_fine4_1})
rfine4 fine4_source fine4 {500*rscale}
vfine3 fine3_source 0 pwl(0 0 {ramp} {level_fine3_0} {code_time} {level_fine3_0} {code_time+15p} {level_fine3_1})
rfine3 fine3_source fine3 {500*rscale}
vfine2 fine2_source 0 pwl(0 0 {ramp} {level_fine2_0} {code_time} {level_fine2_0} {code_time+15p} {level_fine2_1})
rfine2 fine2_source fine2 {500*rscale}
vfine1 fine1_source 0 pwl(0 0 {ramp} {level_fine1_0} {code_time} {level_fine1_0} {code_time+15p} {level_fine1_1})
rfine1 fine1_source fine1 {500*rscale}
vfine0 fine0_source 0 pwl(0 0 {ramp} {level_fine0_0} {code_time} {level_fine0_0} {code_time+15p} {level_fine0_1})
rfine0 fine0_source fine0 {500*rscale}

* line A and trunk A with 20 fF of wire at each end, and the comparator's input on the far end
xline vdd 0 root coarse3 coarse2 coarse1 coarse0 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 load start out delay_line
cnear out 0 {20f*cscale*wscale}
xtrunk vdd 0 out end trunk_a
cfar end 0 {20f*cscale*wscale}
Ncompare_n compare end 0 0 nmos_lvt l=20n nfin=4
Ncompare_p compare end vdd vdd pmos_lvt l=20n nfin=4
ccompare compare 0 {0.15f*wscale}

.tran 1p {stop} 0 {max_step} uic
.control
set numdgt=16
run
wrdata wave.txt v(root) v(out) v(end) v(vdd) v(start) v(load)
rusage time
.endc
.end
