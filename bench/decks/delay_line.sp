delay_line codes stepped with the load toggle at the spine rate
* the bench script adds the corner header, the cells, the parameters and the presets below the title

vsupply vdd 0 {vdd}
vline line_supply 0 {vdd}

* root clock: a source impedance and two inverters, the last of the divider's output size
vclock clock_source 0 pulse(0 {vdd} 20p 15p 15p {period/2-15p} {period})
rclock clock_source clock_in {500*rscale}
cclock clock_in 0 {1f*cscale}
Nroot1 root_b clock_in vdd vdd pmos_lvt l=20n nfin=2
Nroot2 root_b clock_in 0 0 nmos_lvt l=20n nfin=2
Nroot3 root root_b vdd vdd pmos_lvt l=20n nfin=6
Nroot4 root root_b 0 0 nmos_lvt l=20n nfin=6
croot_b root_b 0 {0.15f*wscale}

* code pins, each a pulse held from the reference domain, and the load toggle once per step
vcoarse3 coarse3_source 0 pulse({coarse3_from*vdd} {coarse3_to*vdd} {coarse3_delay} 15p 15p {coarse3_width} {coarse3_period})
rcoarse3 coarse3_source coarse3 {500*rscale}
vcoarse2 coarse2_source 0 pulse({coarse2_from*vdd} {coarse2_to*vdd} {coarse2_delay} 15p 15p {coarse2_width} {coarse2_period})
rcoarse2 coarse2_source coarse2 {500*rscale}
vcoarse1 coarse1_source 0 pulse({coarse1_from*vdd} {coarse1_to*vdd} {coarse1_delay} 15p 15p {coarse1_width} {coarse1_period})
rcoarse1 coarse1_source coarse1 {500*rscale}
vcoarse0 coarse0_source 0 pulse({coarse0_from*vdd} {coarse0_to*vdd} {coarse0_delay} 15p 15p {coarse0_width} {coarse0_period})
rcoarse0 coarse0_source coarse0 {500*rscale}
vfine7 fine7_source 0 pulse({fine7_from*vdd} {fine7_to*vdd} {fine7_delay} 15p 15p {fine7_width} {fine7_period})
rfine7 fine7_source fine7 {500*rscale}
vfine6 fine6_source 0 pulse({fine6_from*vdd} {fine6_to*vdd} {fine6_delay} 15p 15p {fine6_width} {fine6_period})
rfine6 fine6_source fine6 {500*rscale}
vfine5 fine5_source 0 pulse({fine5_from*vdd} {fine5_to*vdd} {fine5_delay} 15p 15p {fine5_width} {fine5_period})
rfine5 fine5_source fine5 {500*rscale}
vfine4 fine4_source 0 pulse({fine4_from*vdd} {fine4_to*vdd} {fine4_delay} 15p 15p {fine4_width} {fine4_period})
rfine4 fine4_source fine4 {500*rscale}
vfine3 fine3_source 0 pulse({fine3_from*vdd} {fine3_to*vdd} {fine3_delay} 15p 15p {fine3_width} {fine3_period})
rfine3 fine3_source fine3 {500*rscale}
vfine2 fine2_source 0 pulse({fine2_from*vdd} {fine2_to*vdd} {fine2_delay} 15p 15p {fine2_width} {fine2_period})
rfine2 fine2_source fine2 {500*rscale}
vfine1 fine1_source 0 pulse({fine1_from*vdd} {fine1_to*vdd} {fine1_delay} 15p 15p {fine1_width} {fine1_period})
rfine1 fine1_source fine1 {500*rscale}
vfine0 fine0_source 0 pulse({fine0_from*vdd} {fine0_to*vdd} {fine0_delay} 15p 15p {fine0_width} {fine0_period})
rfine0 fine0_source fine0 {500*rscale}
vload load_source 0 pulse(0 {vdd} {load_delay} 15p 15p {step_time-15p} {2*step_time})
rload load_source load {500*rscale}

xline line_supply 0 root coarse3 coarse2 coarse1 coarse0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 load out delay_line

* first stage of trunk B
Ntrunk1 trunk out vdd vdd pmos_lvt l=20n nfin=7
Ntrunk2 trunk out 0 0 nmos_lvt l=20n nfin=6
ctrunk trunk 0 {0.15f*wscale}

.tran 1p {stop} 0 {max_step} uic
.control
set numdgt=16
run
wrdata wave.txt v(root) v(out) v(load) i(vline)
.endc
.end
