.subckt dco vdd vss vbp band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1
+ fine0 dither out

* starved ring
Nhead vr vbp vdd vdd pmos_lvt l=40n nfin=480 $ 40:1 on the bias replica, 1.05 mA at 80 mV overdrive, 0.16 V from triode (tt)
Crail vr vss {40p*cscale} $ 7 ns with the ring (tt), a 23 MHz pole under the 100 MHz ripple, well inside the bias start-up
Nring1n n1 n3 vss vss nmos_lvt l=20n nfin=130 $ sinks the header current with the rail near 0.46 V, for the 2.9:1 range
Nring1p n1 n3 vr vr pmos_lvt l=20n nfin=160 $ own well on vr, wider for 0.87 of the nmos drive on the rail
Nring2n n2 n1 vss vss nmos_lvt l=20n nfin=130 $ as stage 1
Nring2p n2 n1 vr vr pmos_lvt l=20n nfin=160 $ as stage 1
Nring3n n3 n2 vss vss nmos_lvt l=20n nfin=130 $ as stage 1
Nring3p n3 n2 vr vr pmos_lvt l=20n nfin=160 $ as stage 1

* switched loads
* Every element is an nmos capacitor with its channel at vss and a pmos capacitor with its channel at vr,
* so no load is referred to vdd. A code bit at 1 drives both channels off and removes the load.

* band bank, binary, on every ring node
Nband4_in band4_b band4 vss vss nmos_lvt l=20n nfin=1
Nband4_ip band4_b band4 vdd vdd pmos_lvt l=20n nfin=1
Nband4_nn band4_n band4_b vss vss nmos_lvt l=20n nfin=32 $ holds the channel at vss
Nband4_np band4_n band4_b vdd vdd pmos_lvt l=20n nfin=8
Nband4_pn band4_p band4 vss vss nmos_lvt l=20n nfin=8
Nband4_pp band4_p band4 vr vr pmos_lvt l=20n nfin=32 $ holds the channel at vr
Nband4_cn1 band4_n n1 band4_n vss nmos_lvt l=80n nfin=640
Nband4_cp1 band4_p n1 band4_p vr pmos_lvt l=80n nfin=640
Nband4_cn2 band4_n n2 band4_n vss nmos_lvt l=80n nfin=640
Nband4_cp2 band4_p n2 band4_p vr pmos_lvt l=80n nfin=640
Nband4_cn3 band4_n n3 band4_n vss nmos_lvt l=80n nfin=640
Nband4_cp3 band4_p n3 band4_p vr pmos_lvt l=80n nfin=640
Nband3_in band3_b band3 vss vss nmos_lvt l=20n nfin=1
Nband3_ip band3_b band3 vdd vdd pmos_lvt l=20n nfin=1
Nband3_nn band3_n band3_b vss vss nmos_lvt l=20n nfin=16 $ holds the channel at vss
Nband3_np band3_n band3_b vdd vdd pmos_lvt l=20n nfin=4
Nband3_pn band3_p band3 vss vss nmos_lvt l=20n nfin=4
Nband3_pp band3_p band3 vr vr pmos_lvt l=20n nfin=16 $ holds the channel at vr
Nband3_cn1 band3_n n1 band3_n vss nmos_lvt l=80n nfin=320
Nband3_cp1 band3_p n1 band3_p vr pmos_lvt l=80n nfin=320
Nband3_cn2 band3_n n2 band3_n vss nmos_lvt l=80n nfin=320
Nband3_cp2 band3_p n2 band3_p vr pmos_lvt l=80n nfin=320
Nband3_cn3 band3_n n3 band3_n vss nmos_lvt l=80n nfin=320
Nband3_cp3 band3_p n3 band3_p vr pmos_lvt l=80n nfin=320
Nband2_in band2_b band2 vss vss nmos_lvt l=20n nfin=1
Nband2_ip band2_b band2 vdd vdd pmos_lvt l=20n nfin=1
Nband2_nn band2_n band2_b vss vss nmos_lvt l=20n nfin=8 $ holds the channel at vss
Nband2_np band2_n band2_b vdd vdd pmos_lvt l=20n nfin=2
Nband2_pn band2_p band2 vss vss nmos_lvt l=20n nfin=2
Nband2_pp band2_p band2 vr vr pmos_lvt l=20n nfin=8 $ holds the channel at vr
Nband2_cn1 band2_n n1 band2_n vss nmos_lvt l=80n nfin=160
Nband2_cp1 band2_p n1 band2_p vr pmos_lvt l=80n nfin=160
Nband2_cn2 band2_n n2 band2_n vss nmos_lvt l=80n nfin=160
Nband2_cp2 band2_p n2 band2_p vr pmos_lvt l=80n nfin=160
Nband2_cn3 band2_n n3 band2_n vss nmos_lvt l=80n nfin=160
Nband2_cp3 band2_p n3 band2_p vr pmos_lvt l=80n nfin=160
Nband1_in band1_b band1 vss vss nmos_lvt l=20n nfin=1
Nband1_ip band1_b band1 vdd vdd pmos_lvt l=20n nfin=1
Nband1_nn band1_n band1_b vss vss nmos_lvt l=20n nfin=4 $ holds the channel at vss
Nband1_np band1_n band1_b vdd vdd pmos_lvt l=20n nfin=1
Nband1_pn band1_p band1 vss vss nmos_lvt l=20n nfin=1
Nband1_pp band1_p band1 vr vr pmos_lvt l=20n nfin=4 $ holds the channel at vr
Nband1_cn1 band1_n n1 band1_n vss nmos_lvt l=80n nfin=80
Nband1_cp1 band1_p n1 band1_p vr pmos_lvt l=80n nfin=80
Nband1_cn2 band1_n n2 band1_n vss nmos_lvt l=80n nfin=80
Nband1_cp2 band1_p n2 band1_p vr pmos_lvt l=80n nfin=80
Nband1_cn3 band1_n n3 band1_n vss nmos_lvt l=80n nfin=80
Nband1_cp3 band1_p n3 band1_p vr pmos_lvt l=80n nfin=80
Nband0_in band0_b band0 vss vss nmos_lvt l=20n nfin=1
Nband0_ip band0_b band0 vdd vdd pmos_lvt l=20n nfin=1
Nband0_nn band0_n band0_b vss vss nmos_lvt l=20n nfin=2 $ holds the channel at vss
Nband0_np band0_n band0_b vdd vdd pmos_lvt l=20n nfin=1
Nband0_pn band0_p band0 vss vss nmos_lvt l=20n nfin=1
Nband0_pp band0_p band0 vr vr pmos_lvt l=20n nfin=2 $ holds the channel at vr
Nband0_cn1 band0_n n1 band0_n vss nmos_lvt l=80n nfin=40
Nband0_cp1 band0_p n1 band0_p vr pmos_lvt l=80n nfin=40
Nband0_cn2 band0_n n2 band0_n vss nmos_lvt l=80n nfin=40
Nband0_cp2 band0_p n2 band0_p vr pmos_lvt l=80n nfin=40
Nband0_cn3 band0_n n3 band0_n vss nmos_lvt l=80n nfin=40
Nband0_cp3 band0_p n3 band0_p vr pmos_lvt l=80n nfin=40

* fine bank and dither unit, on n1
Nfine9_in fine9_b fine9 vss vss nmos_lvt l=20n nfin=1
Nfine9_ip fine9_b fine9 vdd vdd pmos_lvt l=20n nfin=1
Nfine9_nn fine9_n fine9_b vss vss nmos_lvt l=20n nfin=24 $ holds the channel at vss
Nfine9_np fine9_n fine9_b vdd vdd pmos_lvt l=20n nfin=6
Nfine9_pn fine9_p fine9 vss vss nmos_lvt l=20n nfin=6
Nfine9_pp fine9_p fine9 vr vr pmos_lvt l=20n nfin=24 $ holds the channel at vr
Nfine9_cn fine9_n n1 fine9_n vss nmos_lvt l=80n nfin=56
Nfine9_cp fine9_p n1 fine9_p vr pmos_lvt l=80n nfin=56
Nfine8_in fine8_b fine8 vss vss nmos_lvt l=20n nfin=1
Nfine8_ip fine8_b fine8 vdd vdd pmos_lvt l=20n nfin=1
Nfine8_nn fine8_n fine8_b vss vss nmos_lvt l=20n nfin=24 $ holds the channel at vss
Nfine8_np fine8_n fine8_b vdd vdd pmos_lvt l=20n nfin=6
Nfine8_pn fine8_p fine8 vss vss nmos_lvt l=20n nfin=6
Nfine8_pp fine8_p fine8 vr vr pmos_lvt l=20n nfin=24 $ holds the channel at vr
Nfine8_cn fine8_n n1 fine8_n vss nmos_lvt l=80n nfin=56
Nfine8_cp fine8_p n1 fine8_p vr pmos_lvt l=80n nfin=56
Nfine7_in fine7_b fine7 vss vss nmos_lvt l=20n nfin=1
Nfine7_ip fine7_b fine7 vdd vdd pmos_lvt l=20n nfin=1
Nfine7_nn fine7_n fine7_b vss vss nmos_lvt l=20n nfin=24 $ holds the channel at vss
Nfine7_np fine7_n fine7_b vdd vdd pmos_lvt l=20n nfin=6
Nfine7_pn fine7_p fine7 vss vss nmos_lvt l=20n nfin=6
Nfine7_pp fine7_p fine7 vr vr pmos_lvt l=20n nfin=24 $ holds the channel at vr
Nfine7_cn fine7_n n1 fine7_n vss nmos_lvt l=80n nfin=56
Nfine7_cp fine7_p n1 fine7_p vr pmos_lvt l=80n nfin=56
Nfine6_in fine6_b fine6 vss vss nmos_lvt l=20n nfin=1
Nfine6_ip fine6_b fine6 vdd vdd pmos_lvt l=20n nfin=1
Nfine6_nn fine6_n fine6_b vss vss nmos_lvt l=20n nfin=24 $ holds the channel at vss
Nfine6_np fine6_n fine6_b vdd vdd pmos_lvt l=20n nfin=6
Nfine6_pn fine6_p fine6 vss vss nmos_lvt l=20n nfin=6
Nfine6_pp fine6_p fine6 vr vr pmos_lvt l=20n nfin=24 $ holds the channel at vr
Nfine6_cn fine6_n n1 fine6_n vss nmos_lvt l=80n nfin=56
Nfine6_cp fine6_p n1 fine6_p vr pmos_lvt l=80n nfin=56
Nfine5_in fine5_b fine5 vss vss nmos_lvt l=20n nfin=1
Nfine5_ip fine5_b fine5 vdd vdd pmos_lvt l=20n nfin=1
Nfine5_nn fine5_n fine5_b vss vss nmos_lvt l=20n nfin=24 $ holds the channel at vss
Nfine5_np fine5_n fine5_b vdd vdd pmos_lvt l=20n nfin=6
Nfine5_pn fine5_p fine5 vss vss nmos_lvt l=20n nfin=6
Nfine5_pp fine5_p fine5 vr vr pmos_lvt l=20n nfin=24 $ holds the channel at vr
Nfine5_cn fine5_n n1 fine5_n vss nmos_lvt l=80n nfin=56
Nfine5_cp fine5_p n1 fine5_p vr pmos_lvt l=80n nfin=56
Nfine4_in fine4_b fine4 vss vss nmos_lvt l=20n nfin=1
Nfine4_ip fine4_b fine4 vdd vdd pmos_lvt l=20n nfin=1
Nfine4_nn fine4_n fine4_b vss vss nmos_lvt l=20n nfin=24 $ holds the channel at vss
Nfine4_np fine4_n fine4_b vdd vdd pmos_lvt l=20n nfin=6
Nfine4_pn fine4_p fine4 vss vss nmos_lvt l=20n nfin=6
Nfine4_pp fine4_p fine4 vr vr pmos_lvt l=20n nfin=24 $ holds the channel at vr
Nfine4_cn fine4_n n1 fine4_n vss nmos_lvt l=80n nfin=56
Nfine4_cp fine4_p n1 fine4_p vr pmos_lvt l=80n nfin=56
Nfine3_in fine3_b fine3 vss vss nmos_lvt l=20n nfin=1
Nfine3_ip fine3_b fine3 vdd vdd pmos_lvt l=20n nfin=1
Nfine3_nn fine3_n fine3_b vss vss nmos_lvt l=20n nfin=24 $ holds the channel at vss
Nfine3_np fine3_n fine3_b vdd vdd pmos_lvt l=20n nfin=6
Nfine3_pn fine3_p fine3 vss vss nmos_lvt l=20n nfin=6
Nfine3_pp fine3_p fine3 vr vr pmos_lvt l=20n nfin=24 $ holds the channel at vr
Nfine3_cn fine3_n n1 fine3_n vss nmos_lvt l=80n nfin=56
Nfine3_cp fine3_p n1 fine3_p vr pmos_lvt l=80n nfin=56
Nfine2_in fine2_b fine2 vss vss nmos_lvt l=20n nfin=1
Nfine2_ip fine2_b fine2 vdd vdd pmos_lvt l=20n nfin=1
Nfine2_nn fine2_n fine2_b vss vss nmos_lvt l=20n nfin=12 $ holds the channel at vss
Nfine2_np fine2_n fine2_b vdd vdd pmos_lvt l=20n nfin=3
Nfine2_pn fine2_p fine2 vss vss nmos_lvt l=20n nfin=3
Nfine2_pp fine2_p fine2 vr vr pmos_lvt l=20n nfin=12 $ holds the channel at vr
Nfine2_cn fine2_n n1 fine2_n vss nmos_lvt l=80n nfin=28
Nfine2_cp fine2_p n1 fine2_p vr pmos_lvt l=80n nfin=28
Nfine1_in fine1_b fine1 vss vss nmos_lvt l=20n nfin=1
Nfine1_ip fine1_b fine1 vdd vdd pmos_lvt l=20n nfin=1
Nfine1_nn fine1_n fine1_b vss vss nmos_lvt l=20n nfin=6 $ holds the channel at vss
Nfine1_np fine1_n fine1_b vdd vdd pmos_lvt l=20n nfin=1
Nfine1_pn fine1_p fine1 vss vss nmos_lvt l=20n nfin=1
Nfine1_pp fine1_p fine1 vr vr pmos_lvt l=20n nfin=6 $ holds the channel at vr
Nfine1_cn fine1_n n1 fine1_n vss nmos_lvt l=80n nfin=14
Nfine1_cp fine1_p n1 fine1_p vr pmos_lvt l=80n nfin=14
Nfine0_in fine0_b fine0 vss vss nmos_lvt l=20n nfin=1
Nfine0_ip fine0_b fine0 vdd vdd pmos_lvt l=20n nfin=1
Nfine0_nn fine0_n fine0_b vss vss nmos_lvt l=20n nfin=3 $ holds the channel at vss
Nfine0_np fine0_n fine0_b vdd vdd pmos_lvt l=20n nfin=1
Nfine0_pn fine0_p fine0 vss vss nmos_lvt l=20n nfin=1
Nfine0_pp fine0_p fine0 vr vr pmos_lvt l=20n nfin=3 $ holds the channel at vr
Nfine0_cn fine0_n n1 fine0_n vss nmos_lvt l=80n nfin=7
Nfine0_cp fine0_p n1 fine0_p vr pmos_lvt l=80n nfin=7
Ndither_in dither_b dither vss vss nmos_lvt l=20n nfin=1
Ndither_ip dither_b dither vdd vdd pmos_lvt l=20n nfin=1
Ndither_nn dither_n dither_b vss vss nmos_lvt l=20n nfin=3 $ holds the channel at vss
Ndither_np dither_n dither_b vdd vdd pmos_lvt l=20n nfin=1
Ndither_pn dither_p dither vss vss nmos_lvt l=20n nfin=1
Ndither_pp dither_p dither vr vr pmos_lvt l=20n nfin=3 $ holds the channel at vr
Ndither_cn dither_n n1 dither_n vss nmos_lvt l=80n nfin=7
Ndither_cp dither_p n1 dither_p vr pmos_lvt l=80n nfin=7

* output buffer, ratioed first stage for the reduced ring swing
Nbuf1n buf1 n3 vss vss nmos_lvt l=20n nfin=4
Nbuf1p buf1 n3 vdd vdd pmos_lvt l=20n nfin=2
Nbuf2n buf2 buf1 vss vss nmos_lvt l=20n nfin=6
Nbuf2p buf2 buf1 vdd vdd pmos_lvt l=20n nfin=8
Nbuf3n out buf2 vss vss nmos_lvt l=20n nfin=8
Nbuf3p out buf2 vdd vdd pmos_lvt l=20n nfin=10

* local wiring
Cw_vr vr vss {0.15f*wscale}
Cw_n1 n1 vss {0.15f*wscale}
Cw_n2 n2 vss {0.15f*wscale}
Cw_n3 n3 vss {0.15f*wscale}
Cw_band4_b band4_b vss {0.15f*wscale}
Cw_band4_n band4_n vss {0.15f*wscale}
Cw_band4_p band4_p vss {0.15f*wscale}
Cw_band3_b band3_b vss {0.15f*wscale}
Cw_band3_n band3_n vss {0.15f*wscale}
Cw_band3_p band3_p vss {0.15f*wscale}
Cw_band2_b band2_b vss {0.15f*wscale}
Cw_band2_n band2_n vss {0.15f*wscale}
Cw_band2_p band2_p vss {0.15f*wscale}
Cw_band1_b band1_b vss {0.15f*wscale}
Cw_band1_n band1_n vss {0.15f*wscale}
Cw_band1_p band1_p vss {0.15f*wscale}
Cw_band0_b band0_b vss {0.15f*wscale}
Cw_band0_n band0_n vss {0.15f*wscale}
Cw_band0_p band0_p vss {0.15f*wscale}
Cw_fine9_b fine9_b vss {0.15f*wscale}
Cw_fine9_n fine9_n vss {0.15f*wscale}
Cw_fine9_p fine9_p vss {0.15f*wscale}
Cw_fine8_b fine8_b vss {0.15f*wscale}
Cw_fine8_n fine8_n vss {0.15f*wscale}
Cw_fine8_p fine8_p vss {0.15f*wscale}
Cw_fine7_b fine7_b vss {0.15f*wscale}
Cw_fine7_n fine7_n vss {0.15f*wscale}
Cw_fine7_p fine7_p vss {0.15f*wscale}
Cw_fine6_b fine6_b vss {0.15f*wscale}
Cw_fine6_n fine6_n vss {0.15f*wscale}
Cw_fine6_p fine6_p vss {0.15f*wscale}
Cw_fine5_b fine5_b vss {0.15f*wscale}
Cw_fine5_n fine5_n vss {0.15f*wscale}
Cw_fine5_p fine5_p vss {0.15f*wscale}
Cw_fine4_b fine4_b vss {0.15f*wscale}
Cw_fine4_n fine4_n vss {0.15f*wscale}
Cw_fine4_p fine4_p vss {0.15f*wscale}
Cw_fine3_b fine3_b vss {0.15f*wscale}
Cw_fine3_n fine3_n vss {0.15f*wscale}
Cw_fine3_p fine3_p vss {0.15f*wscale}
Cw_fine2_b fine2_b vss {0.15f*wscale}
Cw_fine2_n fine2_n vss {0.15f*wscale}
Cw_fine2_p fine2_p vss {0.15f*wscale}
Cw_fine1_b fine1_b vss {0.15f*wscale}
Cw_fine1_n fine1_n vss {0.15f*wscale}
Cw_fine1_p fine1_p vss {0.15f*wscale}
Cw_fine0_b fine0_b vss {0.15f*wscale}
Cw_fine0_n fine0_n vss {0.15f*wscale}
Cw_fine0_p fine0_p vss {0.15f*wscale}
Cw_dither_b dither_b vss {0.15f*wscale}
Cw_dither_n dither_n vss {0.15f*wscale}
Cw_dither_p dither_p vss {0.15f*wscale}
Cw_buf1 buf1 vss {0.15f*wscale}
Cw_buf2 buf2 vss {0.15f*wscale}
.ends dco
