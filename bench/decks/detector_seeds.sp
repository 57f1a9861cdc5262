detector_seeds eleven bang-bang detectors, the nominal and ten with seeded mismatch, reference on a vernier against div

* supplies
vsupply vdd 0 {vdd}

* div and div_b with the counter's delays and edges from the divider fit, shared by every copy
vdiv div 0 pulse(0 {vdd} {div_delay} {div_rise} {div_fall} {div_width} {div_period})
vdivb div_b 0 pulse({vdd} 0 {div_b_delay} {div_b_fall} {div_b_rise} {div_b_width} {div_period})

* Every copy has its own reference through its source impedance, one vernier step later every cycle,
* so that a fine run can centre each copy's stair on its own flip. Copy 0 is the nominal detector and
* copy k takes seed k.

* copy 0, nominal
vref0 ref_source0 0 pulse(0 {vdd} {ref_delay0} 15p 15p {ref_period/2-15p} {ref_period})
rref0 ref_source0 ref0 {500*rscale}
xdetector0 vdd 0 ref0 div div_b early0 bbpd
Nearly0n early_load0 early0 0 0 nmos_lvt l=20n nfin=2
Nearly0p early_load0 early0 vdd vdd pmos_lvt l=20n nfin=2
cwire0 early0 0 {1f*cscale}
cearly_load0 early_load0 0 {0.15f*wscale}

* copy 1
vref1 ref_source1 0 pulse(0 {vdd} {ref_delay1} 15p 15p {ref_period/2-15p} {ref_period})
rref1 ref_source1 ref1 {500*rscale}
xdetector1 vdd 0 ref1 div div_b early1 bbpd
+ dvt_ref1n={seed1_dvt_ref1n} dvt_ref1p={seed1_dvt_ref1p} dvt_ref2n={seed1_dvt_ref2n}
+ dvt_ref2p={seed1_dvt_ref2p} dvt_div1n={seed1_dvt_div1n} dvt_div1p={seed1_dvt_div1p}
+ dvt_div2n={seed1_dvt_div2n} dvt_div2p={seed1_dvt_div2p} dvt_divb1n={seed1_dvt_divb1n}
+ dvt_divb1p={seed1_dvt_divb1p} dvt_divb2n={seed1_dvt_divb2n} dvt_divb2p={seed1_dvt_divb2p}
+ dvt_tail={seed1_dvt_tail} dvt_in1={seed1_dvt_in1} dvt_in2={seed1_dvt_in2} dvt_bridge={seed1_dvt_bridge}
+ dvt_lat1n={seed1_dvt_lat1n} dvt_lat2n={seed1_dvt_lat2n} dvt_lat1p={seed1_dvt_lat1p}
+ dvt_lat2p={seed1_dvt_lat2p} dvt_pre1={seed1_dvt_pre1} dvt_pre2={seed1_dvt_pre2} dvt_pre3={seed1_dvt_pre3}
+ dvt_pre4={seed1_dvt_pre4} dvt_sq1={seed1_dvt_sq1} dvt_sq2={seed1_dvt_sq2} dvt_sq3={seed1_dvt_sq3}
+ dvt_sq4={seed1_dvt_sq4} dvt_sqb1={seed1_dvt_sqb1} dvt_sqb2={seed1_dvt_sqb2} dvt_sqb3={seed1_dvt_sqb3}
+ dvt_sqb4={seed1_dvt_sqb4} dvt_ckbn={seed1_dvt_ckbn} dvt_ckbp={seed1_dvt_ckbp} dvt_m1={seed1_dvt_m1}
+ dvt_m2={seed1_dvt_m2} dvt_m3={seed1_dvt_m3} dvt_m4={seed1_dvt_m4} dvt_m5={seed1_dvt_m5}
+ dvt_m6={seed1_dvt_m6} dvt_m7={seed1_dvt_m7} dvt_m8={seed1_dvt_m8} dvt_m9={seed1_dvt_m9}
+ dvt_m10={seed1_dvt_m10} dvt_s1={seed1_dvt_s1} dvt_s2={seed1_dvt_s2} dvt_s3={seed1_dvt_s3}
+ dvt_s4={seed1_dvt_s4} dvt_s5={seed1_dvt_s5} dvt_s6={seed1_dvt_s6} dvt_s7={seed1_dvt_s7}
+ dvt_s8={seed1_dvt_s8} dvt_s9={seed1_dvt_s9} dvt_s10={seed1_dvt_s10}
Nearly1n early_load1 early1 0 0 nmos_lvt l=20n nfin=2
Nearly1p early_load1 early1 vdd vdd pmos_lvt l=20n nfin=2
cwire1 early1 0 {1f*cscale}
cearly_load1 early_load1 0 {0.15f*wscale}

* copy 2
vref2 ref_source2 0 pulse(0 {vdd} {ref_delay2} 15p 15p {ref_period/2-15p} {ref_period})
rref2 ref_source2 ref2 {500*rscale}
xdetector2 vdd 0 ref2 div div_b early2 bbpd
+ dvt_ref1n={seed2_dvt_ref1n} dvt_ref1p={seed2_dvt_ref1p} dvt_ref2n={seed2_dvt_ref2n}
+ dvt_ref2p={seed2_dvt_ref2p} dvt_div1n={seed2_dvt_div1n} dvt_div1p={seed2_dvt_div1p}
+ dvt_div2n={seed2_dvt_div2n} dvt_div2p={seed2_dvt_div2p} dvt_divb1n={seed2_dvt_divb1n}
+ dvt_divb1p={seed2_dvt_divb1p} dvt_divb2n={seed2_dvt_divb2n} dvt_divb2p={seed2_dvt_divb2p}
+ dvt_tail={seed2_dvt_tail} dvt_in1={seed2_dvt_in1} dvt_in2={seed2_dvt_in2} dvt_bridge={seed2_dvt_bridge}
+ dvt_lat1n={seed2_dvt_lat1n} dvt_lat2n={seed2_dvt_lat2n} dvt_lat1p={seed2_dvt_lat1p}
+ dvt_lat2p={seed2_dvt_lat2p} dvt_pre1={seed2_dvt_pre1} dvt_pre2={seed2_dvt_pre2} dvt_pre3={seed2_dvt_pre3}
+ dvt_pre4={seed2_dvt_pre4} dvt_sq1={seed2_dvt_sq1} dvt_sq2={seed2_dvt_sq2} dvt_sq3={seed2_dvt_sq3}
+ dvt_sq4={seed2_dvt_sq4} dvt_sqb1={seed2_dvt_sqb1} dvt_sqb2={seed2_dvt_sqb2} dvt_sqb3={seed2_dvt_sqb3}
+ dvt_sqb4={seed2_dvt_sqb4} dvt_ckbn={seed2_dvt_ckbn} dvt_ckbp={seed2_dvt_ckbp} dvt_m1={seed2_dvt_m1}
+ dvt_m2={seed2_dvt_m2} dvt_m3={seed2_dvt_m3} dvt_m4={seed2_dvt_m4} dvt_m5={seed2_dvt_m5}
+ dvt_m6={seed2_dvt_m6} dvt_m7={seed2_dvt_m7} dvt_m8={seed2_dvt_m8} dvt_m9={seed2_dvt_m9}
+ dvt_m10={seed2_dvt_m10} dvt_s1={seed2_dvt_s1} dvt_s2={seed2_dvt_s2} dvt_s3={seed2_dvt_s3}
+ dvt_s4={seed2_dvt_s4} dvt_s5={seed2_dvt_s5} dvt_s6={seed2_dvt_s6} dvt_s7={seed2_dvt_s7}
+ dvt_s8={seed2_dvt_s8} dvt_s9={seed2_dvt_s9} dvt_s10={seed2_dvt_s10}
Nearly2n early_load2 early2 0 0 nmos_lvt l=20n nfin=2
Nearly2p early_load2 early2 vdd vdd pmos_lvt l=20n nfin=2
cwire2 early2 0 {1f*cscale}
cearly_load2 early_load2 0 {0.15f*wscale}

* copy 3
vref3 ref_source3 0 pulse(0 {vdd} {ref_delay3} 15p 15p {ref_period/2-15p} {ref_period})
rref3 ref_source3 ref3 {500*rscale}
xdetector3 vdd 0 ref3 div div_b early3 bbpd
+ dvt_ref1n={seed3_dvt_ref1n} dvt_ref1p={seed3_dvt_ref1p} dvt_ref2n={seed3_dvt_ref2n}
+ dvt_ref2p={seed3_dvt_ref2p} dvt_div1n={seed3_dvt_div1n} dvt_div1p={seed3_dvt_div1p}
+ dvt_div2n={seed3_dvt_div2n} dvt_div2p={seed3_dvt_div2p} dvt_divb1n={seed3_dvt_divb1n}
+ dvt_divb1p={seed3_dvt_divb1p} dvt_divb2n={seed3_dvt_divb2n} dvt_divb2p={seed3_dvt_divb2p}
+ dvt_tail={seed3_dvt_tail} dvt_in1={seed3_dvt_in1} dvt_in2={seed3_dvt_in2} dvt_bridge={seed3_dvt_bridge}
+ dvt_lat1n={seed3_dvt_lat1n} dvt_lat2n={seed3_dvt_lat2n} dvt_lat1p={seed3_dvt_lat1p}
+ dvt_lat2p={seed3_dvt_lat2p} dvt_pre1={seed3_dvt_pre1} dvt_pre2={seed3_dvt_pre2} dvt_pre3={seed3_dvt_pre3}
+ dvt_pre4={seed3_dvt_pre4} dvt_sq1={seed3_dvt_sq1} dvt_sq2={seed3_dvt_sq2} dvt_sq3={seed3_dvt_sq3}
+ dvt_sq4={seed3_dvt_sq4} dvt_sqb1={seed3_dvt_sqb1} dvt_sqb2={seed3_dvt_sqb2} dvt_sqb3={seed3_dvt_sqb3}
+ dvt_sqb4={seed3_dvt_sqb4} dvt_ckbn={seed3_dvt_ckbn} dvt_ckbp={seed3_dvt_ckbp} dvt_m1={seed3_dvt_m1}
+ dvt_m2={seed3_dvt_m2} dvt_m3={seed3_dvt_m3} dvt_m4={seed3_dvt_m4} dvt_m5={seed3_dvt_m5}
+ dvt_m6={seed3_dvt_m6} dvt_m7={seed3_dvt_m7} dvt_m8={seed3_dvt_m8} dvt_m9={seed3_dvt_m9}
+ dvt_m10={seed3_dvt_m10} dvt_s1={seed3_dvt_s1} dvt_s2={seed3_dvt_s2} dvt_s3={seed3_dvt_s3}
+ dvt_s4={seed3_dvt_s4} dvt_s5={seed3_dvt_s5} dvt_s6={seed3_dvt_s6} dvt_s7={seed3_dvt_s7}
+ dvt_s8={seed3_dvt_s8} dvt_s9={seed3_dvt_s9} dvt_s10={seed3_dvt_s10}
Nearly3n early_load3 early3 0 0 nmos_lvt l=20n nfin=2
Nearly3p early_load3 early3 vdd vdd pmos_lvt l=20n nfin=2
cwire3 early3 0 {1f*cscale}
cearly_load3 early_load3 0 {0.15f*wscale}

* copy 4
vref4 ref_source4 0 pulse(0 {vdd} {ref_delay4} 15p 15p {ref_period/2-15p} {ref_period})
rref4 ref_source4 ref4 {500*rscale}
xdetector4 vdd 0 ref4 div div_b early4 bbpd
+ dvt_ref1n={seed4_dvt_ref1n} dvt_ref1p={seed4_dvt_ref1p} dvt_ref2n={seed4_dvt_ref2n}
+ dvt_ref2p={seed4_dvt_ref2p} dvt_div1n={seed4_dvt_div1n} dvt_div1p={seed4_dvt_div1p}
+ dvt_div2n={seed4_dvt_div2n} dvt_div2p={seed4_dvt_div2p} dvt_divb1n={seed4_dvt_divb1n}
+ dvt_divb1p={seed4_dvt_divb1p} dvt_divb2n={seed4_dvt_divb2n} dvt_divb2p={seed4_dvt_divb2p}
+ dvt_tail={seed4_dvt_tail} dvt_in1={seed4_dvt_in1} dvt_in2={seed4_dvt_in2} dvt_bridge={seed4_dvt_bridge}
+ dvt_lat1n={seed4_dvt_lat1n} dvt_lat2n={seed4_dvt_lat2n} dvt_lat1p={seed4_dvt_lat1p}
+ dvt_lat2p={seed4_dvt_lat2p} dvt_pre1={seed4_dvt_pre1} dvt_pre2={seed4_dvt_pre2} dvt_pre3={seed4_dvt_pre3}
+ dvt_pre4={seed4_dvt_pre4} dvt_sq1={seed4_dvt_sq1} dvt_sq2={seed4_dvt_sq2} dvt_sq3={seed4_dvt_sq3}
+ dvt_sq4={seed4_dvt_sq4} dvt_sqb1={seed4_dvt_sqb1} dvt_sqb2={seed4_dvt_sqb2} dvt_sqb3={seed4_dvt_sqb3}
+ dvt_sqb4={seed4_dvt_sqb4} dvt_ckbn={seed4_dvt_ckbn} dvt_ckbp={seed4_dvt_ckbp} dvt_m1={seed4_dvt_m1}
+ dvt_m2={seed4_dvt_m2} dvt_m3={seed4_dvt_m3} dvt_m4={seed4_dvt_m4} dvt_m5={seed4_dvt_m5}
+ dvt_m6={seed4_dvt_m6} dvt_m7={seed4_dvt_m7} dvt_m8={seed4_dvt_m8} dvt_m9={seed4_dvt_m9}
+ dvt_m10={seed4_dvt_m10} dvt_s1={seed4_dvt_s1} dvt_s2={seed4_dvt_s2} dvt_s3={seed4_dvt_s3}
+ dvt_s4={seed4_dvt_s4} dvt_s5={seed4_dvt_s5} dvt_s6={seed4_dvt_s6} dvt_s7={seed4_dvt_s7}
+ dvt_s8={seed4_dvt_s8} dvt_s9={seed4_dvt_s9} dvt_s10={seed4_dvt_s10}
Nearly4n early_load4 early4 0 0 nmos_lvt l=20n nfin=2
Nearly4p early_load4 early4 vdd vdd pmos_lvt l=20n nfin=2
cwire4 early4 0 {1f*cscale}
cearly_load4 early_load4 0 {0.15f*wscale}

* copy 5
vref5 ref_source5 0 pulse(0 {vdd} {ref_delay5} 15p 15p {ref_period/2-15p} {ref_period})
rref5 ref_source5 ref5 {500*rscale}
xdetector5 vdd 0 ref5 div div_b early5 bbpd
+ dvt_ref1n={seed5_dvt_ref1n} dvt_ref1p={seed5_dvt_ref1p} dvt_ref2n={seed5_dvt_ref2n}
+ dvt_ref2p={seed5_dvt_ref2p} dvt_div1n={seed5_dvt_div1n} dvt_div1p={seed5_dvt_div1p}
+ dvt_div2n={seed5_dvt_div2n} dvt_div2p={seed5_dvt_div2p} dvt_divb1n={seed5_dvt_divb1n}
+ dvt_divb1p={seed5_dvt_divb1p} dvt_divb2n={seed5_dvt_divb2n} dvt_divb2p={seed5_dvt_divb2p}
+ dvt_tail={seed5_dvt_tail} dvt_in1={seed5_dvt_in1} dvt_in2={seed5_dvt_in2} dvt_bridge={seed5_dvt_bridge}
+ dvt_lat1n={seed5_dvt_lat1n} dvt_lat2n={seed5_dvt_lat2n} dvt_lat1p={seed5_dvt_lat1p}
+ dvt_lat2p={seed5_dvt_lat2p} dvt_pre1={seed5_dvt_pre1} dvt_pre2={seed5_dvt_pre2} dvt_pre3={seed5_dvt_pre3}
+ dvt_pre4={seed5_dvt_pre4} dvt_sq1={seed5_dvt_sq1} dvt_sq2={seed5_dvt_sq2} dvt_sq3={seed5_dvt_sq3}
+ dvt_sq4={seed5_dvt_sq4} dvt_sqb1={seed5_dvt_sqb1} dvt_sqb2={seed5_dvt_sqb2} dvt_sqb3={seed5_dvt_sqb3}
+ dvt_sqb4={seed5_dvt_sqb4} dvt_ckbn={seed5_dvt_ckbn} dvt_ckbp={seed5_dvt_ckbp} dvt_m1={seed5_dvt_m1}
+ dvt_m2={seed5_dvt_m2} dvt_m3={seed5_dvt_m3} dvt_m4={seed5_dvt_m4} dvt_m5={seed5_dvt_m5}
+ dvt_m6={seed5_dvt_m6} dvt_m7={seed5_dvt_m7} dvt_m8={seed5_dvt_m8} dvt_m9={seed5_dvt_m9}
+ dvt_m10={seed5_dvt_m10} dvt_s1={seed5_dvt_s1} dvt_s2={seed5_dvt_s2} dvt_s3={seed5_dvt_s3}
+ dvt_s4={seed5_dvt_s4} dvt_s5={seed5_dvt_s5} dvt_s6={seed5_dvt_s6} dvt_s7={seed5_dvt_s7}
+ dvt_s8={seed5_dvt_s8} dvt_s9={seed5_dvt_s9} dvt_s10={seed5_dvt_s10}
Nearly5n early_load5 early5 0 0 nmos_lvt l=20n nfin=2
Nearly5p early_load5 early5 vdd vdd pmos_lvt l=20n nfin=2
cwire5 early5 0 {1f*cscale}
cearly_load5 early_load5 0 {0.15f*wscale}

* copy 6
vref6 ref_source6 0 pulse(0 {vdd} {ref_delay6} 15p 15p {ref_period/2-15p} {ref_period})
rref6 ref_source6 ref6 {500*rscale}
xdetector6 vdd 0 ref6 div div_b early6 bbpd
+ dvt_ref1n={seed6_dvt_ref1n} dvt_ref1p={seed6_dvt_ref1p} dvt_ref2n={seed6_dvt_ref2n}
+ dvt_ref2p={seed6_dvt_ref2p} dvt_div1n={seed6_dvt_div1n} dvt_div1p={seed6_dvt_div1p}
+ dvt_div2n={seed6_dvt_div2n} dvt_div2p={seed6_dvt_div2p} dvt_divb1n={seed6_dvt_divb1n}
+ dvt_divb1p={seed6_dvt_divb1p} dvt_divb2n={seed6_dvt_divb2n} dvt_divb2p={seed6_dvt_divb2p}
+ dvt_tail={seed6_dvt_tail} dvt_in1={seed6_dvt_in1} dvt_in2={seed6_dvt_in2} dvt_bridge={seed6_dvt_bridge}
+ dvt_lat1n={seed6_dvt_lat1n} dvt_lat2n={seed6_dvt_lat2n} dvt_lat1p={seed6_dvt_lat1p}
+ dvt_lat2p={seed6_dvt_lat2p} dvt_pre1={seed6_dvt_pre1} dvt_pre2={seed6_dvt_pre2} dvt_pre3={seed6_dvt_pre3}
+ dvt_pre4={seed6_dvt_pre4} dvt_sq1={seed6_dvt_sq1} dvt_sq2={seed6_dvt_sq2} dvt_sq3={seed6_dvt_sq3}
+ dvt_sq4={seed6_dvt_sq4} dvt_sqb1={seed6_dvt_sqb1} dvt_sqb2={seed6_dvt_sqb2} dvt_sqb3={seed6_dvt_sqb3}
+ dvt_sqb4={seed6_dvt_sqb4} dvt_ckbn={seed6_dvt_ckbn} dvt_ckbp={seed6_dvt_ckbp} dvt_m1={seed6_dvt_m1}
+ dvt_m2={seed6_dvt_m2} dvt_m3={seed6_dvt_m3} dvt_m4={seed6_dvt_m4} dvt_m5={seed6_dvt_m5}
+ dvt_m6={seed6_dvt_m6} dvt_m7={seed6_dvt_m7} dvt_m8={seed6_dvt_m8} dvt_m9={seed6_dvt_m9}
+ dvt_m10={seed6_dvt_m10} dvt_s1={seed6_dvt_s1} dvt_s2={seed6_dvt_s2} dvt_s3={seed6_dvt_s3}
+ dvt_s4={seed6_dvt_s4} dvt_s5={seed6_dvt_s5} dvt_s6={seed6_dvt_s6} dvt_s7={seed6_dvt_s7}
+ dvt_s8={seed6_dvt_s8} dvt_s9={seed6_dvt_s9} dvt_s10={seed6_dvt_s10}
Nearly6n early_load6 early6 0 0 nmos_lvt l=20n nfin=2
Nearly6p early_load6 early6 vdd vdd pmos_lvt l=20n nfin=2
cwire6 early6 0 {1f*cscale}
cearly_load6 early_load6 0 {0.15f*wscale}

* copy 7
vref7 ref_source7 0 pulse(0 {vdd} {ref_delay7} 15p 15p {ref_period/2-15p} {ref_period})
rref7 ref_source7 ref7 {500*rscale}
xdetector7 vdd 0 ref7 div div_b early7 bbpd
+ dvt_ref1n={seed7_dvt_ref1n} dvt_ref1p={seed7_dvt_ref1p} dvt_ref2n={seed7_dvt_ref2n}
+ dvt_ref2p={seed7_dvt_ref2p} dvt_div1n={seed7_dvt_div1n} dvt_div1p={seed7_dvt_div1p}
+ dvt_div2n={seed7_dvt_div2n} dvt_div2p={seed7_dvt_div2p} dvt_divb1n={seed7_dvt_divb1n}
+ dvt_divb1p={seed7_dvt_divb1p} dvt_divb2n={seed7_dvt_divb2n} dvt_divb2p={seed7_dvt_divb2p}
+ dvt_tail={seed7_dvt_tail} dvt_in1={seed7_dvt_in1} dvt_in2={seed7_dvt_in2} dvt_bridge={seed7_dvt_bridge}
+ dvt_lat1n={seed7_dvt_lat1n} dvt_lat2n={seed7_dvt_lat2n} dvt_lat1p={seed7_dvt_lat1p}
+ dvt_lat2p={seed7_dvt_lat2p} dvt_pre1={seed7_dvt_pre1} dvt_pre2={seed7_dvt_pre2} dvt_pre3={seed7_dvt_pre3}
+ dvt_pre4={seed7_dvt_pre4} dvt_sq1={seed7_dvt_sq1} dvt_sq2={seed7_dvt_sq2} dvt_sq3={seed7_dvt_sq3}
+ dvt_sq4={seed7_dvt_sq4} dvt_sqb1={seed7_dvt_sqb1} dvt_sqb2={seed7_dvt_sqb2} dvt_sqb3={seed7_dvt_sqb3}
+ dvt_sqb4={seed7_dvt_sqb4} dvt_ckbn={seed7_dvt_ckbn} dvt_ckbp={seed7_dvt_ckbp} dvt_m1={seed7_dvt_m1}
+ dvt_m2={seed7_dvt_m2} dvt_m3={seed7_dvt_m3} dvt_m4={seed7_dvt_m4} dvt_m5={seed7_dvt_m5}
+ dvt_m6={seed7_dvt_m6} dvt_m7={seed7_dvt_m7} dvt_m8={seed7_dvt_m8} dvt_m9={seed7_dvt_m9}
+ dvt_m10={seed7_dvt_m10} dvt_s1={seed7_dvt_s1} dvt_s2={seed7_dvt_s2} dvt_s3={seed7_dvt_s3}
+ dvt_s4={seed7_dvt_s4} dvt_s5={seed7_dvt_s5} dvt_s6={seed7_dvt_s6} dvt_s7={seed7_dvt_s7}
+ dvt_s8={seed7_dvt_s8} dvt_s9={seed7_dvt_s9} dvt_s10={seed7_dvt_s10}
Nearly7n early_load7 early7 0 0 nmos_lvt l=20n nfin=2
Nearly7p early_load7 early7 vdd vdd pmos_lvt l=20n nfin=2
cwire7 early7 0 {1f*cscale}
cearly_load7 early_load7 0 {0.15f*wscale}

* copy 8
vref8 ref_source8 0 pulse(0 {vdd} {ref_delay8} 15p 15p {ref_period/2-15p} {ref_period})
rref8 ref_source8 ref8 {500*rscale}
xdetector8 vdd 0 ref8 div div_b early8 bbpd
+ dvt_ref1n={seed8_dvt_ref1n} dvt_ref1p={seed8_dvt_ref1p} dvt_ref2n={seed8_dvt_ref2n}
+ dvt_ref2p={seed8_dvt_ref2p} dvt_div1n={seed8_dvt_div1n} dvt_div1p={seed8_dvt_div1p}
+ dvt_div2n={seed8_dvt_div2n} dvt_div2p={seed8_dvt_div2p} dvt_divb1n={seed8_dvt_divb1n}
+ dvt_divb1p={seed8_dvt_divb1p} dvt_divb2n={seed8_dvt_divb2n} dvt_divb2p={seed8_dvt_divb2p}
+ dvt_tail={seed8_dvt_tail} dvt_in1={seed8_dvt_in1} dvt_in2={seed8_dvt_in2} dvt_bridge={seed8_dvt_bridge}
+ dvt_lat1n={seed8_dvt_lat1n} dvt_lat2n={seed8_dvt_lat2n} dvt_lat1p={seed8_dvt_lat1p}
+ dvt_lat2p={seed8_dvt_lat2p} dvt_pre1={seed8_dvt_pre1} dvt_pre2={seed8_dvt_pre2} dvt_pre3={seed8_dvt_pre3}
+ dvt_pre4={seed8_dvt_pre4} dvt_sq1={seed8_dvt_sq1} dvt_sq2={seed8_dvt_sq2} dvt_sq3={seed8_dvt_sq3}
+ dvt_sq4={seed8_dvt_sq4} dvt_sqb1={seed8_dvt_sqb1} dvt_sqb2={seed8_dvt_sqb2} dvt_sqb3={seed8_dvt_sqb3}
+ dvt_sqb4={seed8_dvt_sqb4} dvt_ckbn={seed8_dvt_ckbn} dvt_ckbp={seed8_dvt_ckbp} dvt_m1={seed8_dvt_m1}
+ dvt_m2={seed8_dvt_m2} dvt_m3={seed8_dvt_m3} dvt_m4={seed8_dvt_m4} dvt_m5={seed8_dvt_m5}
+ dvt_m6={seed8_dvt_m6} dvt_m7={seed8_dvt_m7} dvt_m8={seed8_dvt_m8} dvt_m9={seed8_dvt_m9}
+ dvt_m10={seed8_dvt_m10} dvt_s1={seed8_dvt_s1} dvt_s2={seed8_dvt_s2} dvt_s3={seed8_dvt_s3}
+ dvt_s4={seed8_dvt_s4} dvt_s5={seed8_dvt_s5} dvt_s6={seed8_dvt_s6} dvt_s7={seed8_dvt_s7}
+ dvt_s8={seed8_dvt_s8} dvt_s9={seed8_dvt_s9} dvt_s10={seed8_dvt_s10}
Nearly8n early_load8 early8 0 0 nmos_lvt l=20n nfin=2
Nearly8p early_load8 early8 vdd vdd pmos_lvt l=20n nfin=2
cwire8 early8 0 {1f*cscale}
cearly_load8 early_load8 0 {0.15f*wscale}

* copy 9
vref9 ref_source9 0 pulse(0 {vdd} {ref_delay9} 15p 15p {ref_period/2-15p} {ref_period})
rref9 ref_source9 ref9 {500*rscale}
xdetector9 vdd 0 ref9 div div_b early9 bbpd
+ dvt_ref1n={seed9_dvt_ref1n} dvt_ref1p={seed9_dvt_ref1p} dvt_ref2n={seed9_dvt_ref2n}
+ dvt_ref2p={seed9_dvt_ref2p} dvt_div1n={seed9_dvt_div1n} dvt_div1p={seed9_dvt_div1p}
+ dvt_div2n={seed9_dvt_div2n} dvt_div2p={seed9_dvt_div2p} dvt_divb1n={seed9_dvt_divb1n}
+ dvt_divb1p={seed9_dvt_divb1p} dvt_divb2n={seed9_dvt_divb2n} dvt_divb2p={seed9_dvt_divb2p}
+ dvt_tail={seed9_dvt_tail} dvt_in1={seed9_dvt_in1} dvt_in2={seed9_dvt_in2} dvt_bridge={seed9_dvt_bridge}
+ dvt_lat1n={seed9_dvt_lat1n} dvt_lat2n={seed9_dvt_lat2n} dvt_lat1p={seed9_dvt_lat1p}
+ dvt_lat2p={seed9_dvt_lat2p} dvt_pre1={seed9_dvt_pre1} dvt_pre2={seed9_dvt_pre2} dvt_pre3={seed9_dvt_pre3}
+ dvt_pre4={seed9_dvt_pre4} dvt_sq1={seed9_dvt_sq1} dvt_sq2={seed9_dvt_sq2} dvt_sq3={seed9_dvt_sq3}
+ dvt_sq4={seed9_dvt_sq4} dvt_sqb1={seed9_dvt_sqb1} dvt_sqb2={seed9_dvt_sqb2} dvt_sqb3={seed9_dvt_sqb3}
+ dvt_sqb4={seed9_dvt_sqb4} dvt_ckbn={seed9_dvt_ckbn} dvt_ckbp={seed9_dvt_ckbp} dvt_m1={seed9_dvt_m1}
+ dvt_m2={seed9_dvt_m2} dvt_m3={seed9_dvt_m3} dvt_m4={seed9_dvt_m4} dvt_m5={seed9_dvt_m5}
+ dvt_m6={seed9_dvt_m6} dvt_m7={seed9_dvt_m7} dvt_m8={seed9_dvt_m8} dvt_m9={seed9_dvt_m9}
+ dvt_m10={seed9_dvt_m10} dvt_s1={seed9_dvt_s1} dvt_s2={seed9_dvt_s2} dvt_s3={seed9_dvt_s3}
+ dvt_s4={seed9_dvt_s4} dvt_s5={seed9_dvt_s5} dvt_s6={seed9_dvt_s6} dvt_s7={seed9_dvt_s7}
+ dvt_s8={seed9_dvt_s8} dvt_s9={seed9_dvt_s9} dvt_s10={seed9_dvt_s10}
Nearly9n early_load9 early9 0 0 nmos_lvt l=20n nfin=2
Nearly9p early_load9 early9 vdd vdd pmos_lvt l=20n nfin=2
cwire9 early9 0 {1f*cscale}
cearly_load9 early_load9 0 {0.15f*wscale}

* copy 10
vref10 ref_source10 0 pulse(0 {vdd} {ref_delay10} 15p 15p {ref_period/2-15p} {ref_period})
rref10 ref_source10 ref10 {500*rscale}
xdetector10 vdd 0 ref10 div div_b early10 bbpd
+ dvt_ref1n={seed10_dvt_ref1n} dvt_ref1p={seed10_dvt_ref1p} dvt_ref2n={seed10_dvt_ref2n}
+ dvt_ref2p={seed10_dvt_ref2p} dvt_div1n={seed10_dvt_div1n} dvt_div1p={seed10_dvt_div1p}
+ dvt_div2n={seed10_dvt_div2n} dvt_div2p={seed10_dvt_div2p} dvt_divb1n={seed10_dvt_divb1n}
+ dvt_divb1p={seed10_dvt_divb1p} dvt_divb2n={seed10_dvt_divb2n} dvt_divb2p={seed10_dvt_divb2p}
+ dvt_tail={seed10_dvt_tail} dvt_in1={seed10_dvt_in1} dvt_in2={seed10_dvt_in2} dvt_bridge={seed10_dvt_bridge}
+ dvt_lat1n={seed10_dvt_lat1n} dvt_lat2n={seed10_dvt_lat2n} dvt_lat1p={seed10_dvt_lat1p}
+ dvt_lat2p={seed10_dvt_lat2p} dvt_pre1={seed10_dvt_pre1} dvt_pre2={seed10_dvt_pre2}
+ dvt_pre3={seed10_dvt_pre3} dvt_pre4={seed10_dvt_pre4} dvt_sq1={seed10_dvt_sq1} dvt_sq2={seed10_dvt_sq2}
+ dvt_sq3={seed10_dvt_sq3} dvt_sq4={seed10_dvt_sq4} dvt_sqb1={seed10_dvt_sqb1} dvt_sqb2={seed10_dvt_sqb2}
+ dvt_sqb3={seed10_dvt_sqb3} dvt_sqb4={seed10_dvt_sqb4} dvt_ckbn={seed10_dvt_ckbn} dvt_ckbp={seed10_dvt_ckbp}
+ dvt_m1={seed10_dvt_m1} dvt_m2={seed10_dvt_m2} dvt_m3={seed10_dvt_m3} dvt_m4={seed10_dvt_m4}
+ dvt_m5={seed10_dvt_m5} dvt_m6={seed10_dvt_m6} dvt_m7={seed10_dvt_m7} dvt_m8={seed10_dvt_m8}
+ dvt_m9={seed10_dvt_m9} dvt_m10={seed10_dvt_m10} dvt_s1={seed10_dvt_s1} dvt_s2={seed10_dvt_s2}
+ dvt_s3={seed10_dvt_s3} dvt_s4={seed10_dvt_s4} dvt_s5={seed10_dvt_s5} dvt_s6={seed10_dvt_s6}
+ dvt_s7={seed10_dvt_s7} dvt_s8={seed10_dvt_s8} dvt_s9={seed10_dvt_s9} dvt_s10={seed10_dvt_s10}
Nearly10n early_load10 early10 0 0 nmos_lvt l=20n nfin=2
Nearly10p early_load10 early10 vdd vdd pmos_lvt l=20n nfin=2
cwire10 early10 0 {1f*cscale}
cearly_load10 early_load10 0 {0.15f*wscale}

* With the default charge tolerance the run stopped on a time step too small at the first div edge, at
* ss (1.52 ns, ref0) and ff (1.51 ns, xdetector0.dp).
.option chgtol=1e-18
.tran 0.1p {stop} 0 {max_step} uic
.control
set numdgt=16
run
wrdata wave.txt v(div) v(ref0) v(ref1) v(ref2) v(ref3) v(ref4) v(ref5) v(ref6) v(ref7) v(ref8) v(ref9) v(ref10) v(early0) v(early1) v(early2) v(early3) v(early4) v(early5) v(early6) v(early7) v(early8) v(early9) v(early10)
.endc
.end
