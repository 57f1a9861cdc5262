delay_codes delay lines held at eight codes side by side at the spine rate
* the bench script adds the corner header, the cells, the parameters and the presets below the title

vsupply vdd 0 {vdd}

* one line with its own root clock and held code pins, loaded by the first stage of trunk B
.subckt code_point vdd line_supply root out
+ level_coarse3=0 level_coarse2=0 level_coarse1=0 level_coarse0=0 level_fine15=0 level_fine14=0 level_fine13=0 level_fine12=0
+ level_fine11=0 level_fine10=0 level_fine9=0 level_fine8=0 level_fine7=0 level_fine6=0 level_fine5=0 level_fine4=0
+ level_fine3=0 level_fine2=0 level_fine1=0 level_fine0=0
vclock clock_source 0 pulse(0 {vdd} {clock_delay} 15p 15p {period/2-15p} {period})
rclock clock_source clock_in {500*rscale}
cclock clock_in 0 {1f*cscale}
Nroot1 root_b clock_in vdd vdd pmos_lvt l=20n nfin=2
Nroot2 root_b clock_in 0 0 nmos_lvt l=20n nfin=2
Nroot3 root root_b vdd vdd pmos_lvt l=20n nfin=6
Nroot4 root root_b 0 0 nmos_lvt l=20n nfin=6
croot_b root_b 0 {0.15f*wscale}

vcoarse3 coarse3 0 {level_coarse3*vdd}
vcoarse2 coarse2 0 {level_coarse2*vdd}
vcoarse1 coarse1 0 {level_coarse1*vdd}
vcoarse0 coarse0 0 {level_coarse0*vdd}
vfine15 fine15 0 {level_fine15*vdd}
vfine14 fine14 0 {level_fine14*vdd}
vfine13 fine13 0 {level_fine13*vdd}
vfine12 fine12 0 {level_fine12*vdd}
vfine11 fine11 0 {level_fine11*vdd}
vfine10 fine10 0 {level_fine10*vdd}
vfine9 fine9 0 {level_fine9*vdd}
vfine8 fine8 0 {level_fine8*vdd}
vfine7 fine7 0 {level_fine7*vdd}
vfine6 fine6 0 {level_fine6*vdd}
vfine5 fine5 0 {level_fine5*vdd}
vfine4 fine4 0 {level_fine4*vdd}
vfine3 fine3 0 {level_fine3*vdd}
vfine2 fine2 0 {level_fine2*vdd}
vfine1 fine1 0 {level_fine1*vdd}
vfine0 fine0 0 {level_fine0*vdd}
vload load 0 0
vstart start 0 0

xline line_supply 0 root coarse3 coarse2 coarse1 coarse0 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 load start out delay_line
Ntrunk1 trunk out vdd vdd pmos_lvt l=20n nfin=7
Ntrunk2 trunk out 0 0 nmos_lvt l=20n nfin=6
ctrunk trunk 0 {0.15f*wscale}
.ends code_point

vline0 line_supply0 0 {vdd}
xcode0 vdd line_supply0 root0 out0 code_point
+ level_coarse3={code0_coarse3} level_coarse2={code0_coarse2} level_coarse1={code0_coarse1} level_coarse0={code0_coarse0} level_fine15={code0_fine15} level_fine14={code0_fine14}
+ level_fine13={code0_fine13} level_fine12={code0_fine12} level_fine11={code0_fine11} level_fine10={code0_fine10} level_fine9={code0_fine9} level_fine8={code0_fine8}
+ level_fine7={code0_fine7} level_fine6={code0_fine6} level_fine5={code0_fine5} level_fine4={code0_fine4} level_fine3={code0_fine3} level_fine2={code0_fine2}
+ level_fine1={code0_fine1} level_fine0={code0_fine0}
vline1 line_supply1 0 {vdd}
xcode1 vdd line_supply1 root1 out1 code_point
+ level_coarse3={code1_coarse3} level_coarse2={code1_coarse2} level_coarse1={code1_coarse1} level_coarse0={code1_coarse0} level_fine15={code1_fine15} level_fine14={code1_fine14}
+ level_fine13={code1_fine13} level_fine12={code1_fine12} level_fine11={code1_fine11} level_fine10={code1_fine10} level_fine9={code1_fine9} level_fine8={code1_fine8}
+ level_fine7={code1_fine7} level_fine6={code1_fine6} level_fine5={code1_fine5} level_fine4={code1_fine4} level_fine3={code1_fine3} level_fine2={code1_fine2}
+ level_fine1={code1_fine1} level_fine0={code1_fine0}
vline2 line_supply2 0 {vdd}
xcode2 vdd line_supply2 root2 out2 code_point
+ level_coarse3={code2_coarse3} level_coarse2={code2_coarse2} level_coarse1={code2_coarse1} level_coarse0={code2_coarse0} level_fine15={code2_fine15} level_fine14={code2_fine14}
+ level_fine13={code2_fine13} level_fine12={code2_fine12} level_fine11={code2_fine11} level_fine10={code2_fine10} level_fine9={code2_fine9} level_fine8={code2_fine8}
+ level_fine7={code2_fine7} level_fine6={code2_fine6} level_fine5={code2_fine5} level_fine4={code2_fine4} level_fine3={code2_fine3} level_fine2={code2_fine2}
+ level_fine1={code2_fine1} level_fine0={code2_fine0}
vline3 line_supply3 0 {vdd}
xcode3 vdd line_supply3 root3 out3 code_point
+ level_coarse3={code3_coarse3} level_coarse2={code3_coarse2} level_coarse1={code3_coarse1} level_coarse0={code3_coarse0} level_fine15={code3_fine15} level_fine14={code3_fine14}
+ level_fine13={code3_fine13} level_fine12={code3_fine12} level_fine11={code3_fine11} level_fine10={code3_fine10} level_fine9={code3_fine9} level_fine8={code3_fine8}
+ level_fine7={code3_fine7} level_fine6={code3_fine6} level_fine5={code3_fine5} level_fine4={code3_fine4} level_fine3={code3_fine3} level_fine2={code3_fine2}
+ level_fine1={code3_fine1} level_fine0={code3_fine0}
vline4 line_supply4 0 {vdd}
xcode4 vdd line_supply4 root4 out4 code_point
+ level_coarse3={code4_coarse3} level_coarse2={code4_coarse2} level_coarse1={code4_coarse1} level_coarse0={code4_coarse0} level_fine15={code4_fine15} level_fine14={code4_fine14}
+ level_fine13={code4_fine13} level_fine12={code4_fine12} level_fine11={code4_fine11} level_fine10={code4_fine10} level_fine9={code4_fine9} level_fine8={code4_fine8}
+ level_fine7={code4_fine7} level_fine6={code4_fine6} level_fine5={code4_fine5} level_fine4={code4_fine4} level_fine3={code4_fine3} level_fine2={code4_fine2}
+ level_fine1={code4_fine1} level_fine0={code4_fine0}
vline5 line_supply5 0 {vdd}
xcode5 vdd line_supply5 root5 out5 code_point
+ level_coarse3={code5_coarse3} level_coarse2={code5_coarse2} level_coarse1={code5_coarse1} level_coarse0={code5_coarse0} level_fine15={code5_fine15} level_fine14={code5_fine14}
+ level_fine13={code5_fine13} level_fine12={code5_fine12} level_fine11={code5_fine11} level_fine10={code5_fine10} level_fine9={code5_fine9} level_fine8={code5_fine8}
+ level_fine7={code5_fine7} level_fine6={code5_fine6} level_fine5={code5_fine5} level_fine4={code5_fine4} level_fine3={code5_fine3} level_fine2={code5_fine2}
+ level_fine1={code5_fine1} level_fine0={code5_fine0}
vline6 line_supply6 0 {vdd}
xcode6 vdd line_supply6 root6 out6 code_point
+ level_coarse3={code6_coarse3} level_coarse2={code6_coarse2} level_coarse1={code6_coarse1} level_coarse0={code6_coarse0} level_fine15={code6_fine15} level_fine14={code6_fine14}
+ level_fine13={code6_fine13} level_fine12={code6_fine12} level_fine11={code6_fine11} level_fine10={code6_fine10} level_fine9={code6_fine9} level_fine8={code6_fine8}
+ level_fine7={code6_fine7} level_fine6={code6_fine6} level_fine5={code6_fine5} level_fine4={code6_fine4} level_fine3={code6_fine3} level_fine2={code6_fine2}
+ level_fine1={code6_fine1} level_fine0={code6_fine0}
vline7 line_supply7 0 {vdd}
xcode7 vdd line_supply7 root7 out7 code_point
+ level_coarse3={code7_coarse3} level_coarse2={code7_coarse2} level_coarse1={code7_coarse1} level_coarse0={code7_coarse0} level_fine15={code7_fine15} level_fine14={code7_fine14}
+ level_fine13={code7_fine13} level_fine12={code7_fine12} level_fine11={code7_fine11} level_fine10={code7_fine10} level_fine9={code7_fine9} level_fine8={code7_fine8}
+ level_fine7={code7_fine7} level_fine6={code7_fine6} level_fine5={code7_fine5} level_fine4={code7_fine4} level_fine3={code7_fine3} level_fine2={code7_fine2}
+ level_fine1={code7_fine1} level_fine0={code7_fine0}

.tran 1p {stop} 0 {max_step} uic
.control
set numdgt=16
run
wrdata wave.txt v(root0) v(out0) v(root1) v(out1) v(root2) v(out2) v(root3) v(out3) v(root4) v(out4) v(root5) v(out5) v(root6) v(out6) v(root7) v(out7)
+ i(vline0) i(vline1) i(vline2) i(vline3) i(vline4) i(vline5) i(vline6) i(vline7)
rusage time
.endc
.end
