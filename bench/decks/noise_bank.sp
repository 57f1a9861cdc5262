dart-spine dco bank elements with their load in, noise current into a held ring node

vstim stim 0 0 ac 1
rstim stim 0 1k
vsupply vdd 0 {vdd}
vrail r 0 {v_rail}
vlow off 0 0

* One element as drawn in the dco: switches nn and pp hold the capacitor channels at vss and at the rail,
* np and pn are off. The input is low (load in), so its inverted copy is at vdd.
.subckt element node r vdd off sw_l=20n nn=1 np=1 pn=1 pp=1 cap_l=80n cn=1 cp=1
nnn chn vdd off off nmos_lvt l={sw_l} nfin={nn}
nnp chn vdd vdd vdd pmos_lvt l={sw_l} nfin={np}
npn chp off off off nmos_lvt l={sw_l} nfin={pn}
npp chp off r r pmos_lvt l={sw_l} nfin={pp}
ncn chn node chn off nmos_lvt l={cap_l} nfin={cn}
ncp chp node chp r pmos_lvt l={cap_l} nfin={cp}
cwn chn off {0.15f*wscale}
cwp chp off {0.15f*wscale}
.ends element

xband4 nb4 r vdd off element sw_l={band4_sw_l} nn={band4_nn} np={band4_np} pn={band4_pn} pp={band4_pp} cap_l={band4_cap_l} cn={band4_cn} cp={band4_cp}
vband4 nb4 0 {v_node}
hband4 oband4 0 vband4 1
xband3 nb3 r vdd off element sw_l={band3_sw_l} nn={band3_nn} np={band3_np} pn={band3_pn} pp={band3_pp} cap_l={band3_cap_l} cn={band3_cn} cp={band3_cp}
vband3 nb3 0 {v_node}
hband3 oband3 0 vband3 1
xband2 nb2 r vdd off element sw_l={band2_sw_l} nn={band2_nn} np={band2_np} pn={band2_pn} pp={band2_pp} cap_l={band2_cap_l} cn={band2_cn} cp={band2_cp}
vband2 nb2 0 {v_node}
hband2 oband2 0 vband2 1
xband1 nb1 r vdd off element sw_l={band1_sw_l} nn={band1_nn} np={band1_np} pn={band1_pn} pp={band1_pp} cap_l={band1_cap_l} cn={band1_cn} cp={band1_cp}
vband1 nb1 0 {v_node}
hband1 oband1 0 vband1 1
xband0 nb0 r vdd off element sw_l={band0_sw_l} nn={band0_nn} np={band0_np} pn={band0_pn} pp={band0_pp} cap_l={band0_cap_l} cn={band0_cn} cp={band0_cp}
vband0 nb0 0 {v_node}
hband0 oband0 0 vband0 1
xfine9 nf9 r vdd off element sw_l={fine9_sw_l} nn={fine9_nn} np={fine9_np} pn={fine9_pn} pp={fine9_pp} cap_l={fine9_cap_l} cn={fine9_cn} cp={fine9_cp}
vfine9 nf9 0 {v_node}
hfine9 ofine9 0 vfine9 1
xfine2 nf2 r vdd off element sw_l={fine2_sw_l} nn={fine2_nn} np={fine2_np} pn={fine2_pn} pp={fine2_pp} cap_l={fine2_cap_l} cn={fine2_cn} cp={fine2_cp}
vfine2 nf2 0 {v_node}
hfine2 ofine2 0 vfine2 1
xfine1 nf1 r vdd off element sw_l={fine1_sw_l} nn={fine1_nn} np={fine1_np} pn={fine1_pn} pp={fine1_pp} cap_l={fine1_cap_l} cn={fine1_cn} cp={fine1_cp}
vfine1 nf1 0 {v_node}
hfine1 ofine1 0 vfine1 1
xfine0 nf0 r vdd off element sw_l={fine0_sw_l} nn={fine0_nn} np={fine0_np} pn={fine0_pn} pp={fine0_pp} cap_l={fine0_cap_l} cn={fine0_cn} cp={fine0_cp}
vfine0 nf0 0 {v_node}
hfine0 ofine0 0 vfine0 1

.control
op
noise v(oband4) vstim dec 10 1e9 1e11
setplot noise1
wrdata bank_band4.txt onoise_spectrum
noise v(oband3) vstim dec 10 1e9 1e11
setplot noise3
wrdata bank_band3.txt onoise_spectrum
noise v(oband2) vstim dec 10 1e9 1e11
setplot noise5
wrdata bank_band2.txt onoise_spectrum
noise v(oband1) vstim dec 10 1e9 1e11
setplot noise7
wrdata bank_band1.txt onoise_spectrum
noise v(oband0) vstim dec 10 1e9 1e11
setplot noise9
wrdata bank_band0.txt onoise_spectrum
noise v(ofine9) vstim dec 10 1e9 1e11
setplot noise11
wrdata bank_fine9.txt onoise_spectrum
noise v(ofine2) vstim dec 10 1e9 1e11
setplot noise13
wrdata bank_fine2.txt onoise_spectrum
noise v(ofine1) vstim dec 10 1e9 1e11
setplot noise15
wrdata bank_fine1.txt onoise_spectrum
noise v(ofine0) vstim dec 10 1e9 1e11
setplot noise17
wrdata bank_fine0.txt onoise_spectrum
.endc
.end
