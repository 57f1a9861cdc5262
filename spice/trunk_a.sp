.subckt trunk_a vdd vss in out

* input taper
Nin1_n taper in vss vss nmos_lvt l=20n nfin=6 $ light load on the delay line output
Nin1_p taper in vdd vdd pmos_lvt l=20n nfin=7
Nin2_n drive taper vss vss nmos_lvt l=20n nfin=14 $ fanout of about three on each stage
Nin2_p drive taper vdd vdd pmos_lvt l=20n nfin=16

* segment 1, 100 um in two sections
Nr1n s1_0 drive vss vss nmos_lvt l=20n nfin=48 $ 100 um segments pass the clock at full swing with the wire loads doubled at ss
Nr1p s1_0 drive vdd vdd pmos_lvt l=20n nfin=56 $ wider than the nmos so that rise and fall match at ss and ff
Xw1_0 vss s1_0 s1_1 wire
Xw1_1 vss s1_1 s1_2 wire

* segment 2, 100 um in two sections
Nr2n s2_0 s1_2 vss vss nmos_lvt l=20n nfin=48
Nr2p s2_0 s1_2 vdd vdd pmos_lvt l=20n nfin=56
Xw2_0 vss s2_0 s2_1 wire
Xw2_1 vss s2_1 s2_2 wire

* segment 3, 100 um in two sections
Nr3n s3_0 s2_2 vss vss nmos_lvt l=20n nfin=48
Nr3p s3_0 s2_2 vdd vdd pmos_lvt l=20n nfin=56
Xw3_0 vss s3_0 s3_1 wire
Xw3_1 vss s3_1 s3_2 wire

* segment 4, 100 um in two sections
Nr4n s4_0 s3_2 vss vss nmos_lvt l=20n nfin=48
Nr4p s4_0 s3_2 vdd vdd pmos_lvt l=20n nfin=56
Xw4_0 vss s4_0 s4_1 wire
Xw4_1 vss s4_1 s4_2 wire

* segment 5, 100 um in two sections
Nr5n s5_0 s4_2 vss vss nmos_lvt l=20n nfin=48
Nr5p s5_0 s4_2 vdd vdd pmos_lvt l=20n nfin=56
Xw5_0 vss s5_0 s5_1 wire
Xw5_1 vss s5_1 s5_2 wire

* segment 6, 100 um in two sections
Nr6n s6_0 s5_2 vss vss nmos_lvt l=20n nfin=48
Nr6p s6_0 s5_2 vdd vdd pmos_lvt l=20n nfin=56
Xw6_0 vss s6_0 s6_1 wire
Xw6_1 vss s6_1 s6_2 wire

* segment 7, 100 um in two sections
Nr7n s7_0 s6_2 vss vss nmos_lvt l=20n nfin=48
Nr7p s7_0 s6_2 vdd vdd pmos_lvt l=20n nfin=56
Xw7_0 vss s7_0 s7_1 wire
Xw7_1 vss s7_1 s7_2 wire

* segment 8, 100 um in two sections
Nr8n s8_0 s7_2 vss vss nmos_lvt l=20n nfin=48
Nr8p s8_0 s7_2 vdd vdd pmos_lvt l=20n nfin=56
Xw8_0 vss s8_0 s8_1 wire
Xw8_1 vss s8_1 s8_2 wire

* segment 9, 100 um in two sections
Nr9n s9_0 s8_2 vss vss nmos_lvt l=20n nfin=48
Nr9p s9_0 s8_2 vdd vdd pmos_lvt l=20n nfin=56
Xw9_0 vss s9_0 s9_1 wire
Xw9_1 vss s9_1 s9_2 wire

* segment 10, 100 um in two sections
Nr10n s10_0 s9_2 vss vss nmos_lvt l=20n nfin=48
Nr10p s10_0 s9_2 vdd vdd pmos_lvt l=20n nfin=56
Xw10_0 vss s10_0 s10_1 wire
Xw10_1 vss s10_1 s10_2 wire

* receiver at the far end
Nout1_n receive s10_2 vss vss nmos_lvt l=20n nfin=8 $ fanout of about two and a half into the output stage
Nout1_p receive s10_2 vdd vdd pmos_lvt l=20n nfin=9
Nout2_n out receive vss vss nmos_lvt l=20n nfin=20 $ 20 fF and the comparator input, at full swing with the wire loads doubled
Nout2_p out receive vdd vdd pmos_lvt l=20n nfin=23

Ctaper taper vss {0.15f*wscale}
Cdrive drive vss {0.15f*wscale}
Cs1_0 s1_0 vss {0.15f*wscale}
Cs1_1 s1_1 vss {0.15f*wscale}
Cs1_2 s1_2 vss {0.15f*wscale}
Cs2_0 s2_0 vss {0.15f*wscale}
Cs2_1 s2_1 vss {0.15f*wscale}
Cs2_2 s2_2 vss {0.15f*wscale}
Cs3_0 s3_0 vss {0.15f*wscale}
Cs3_1 s3_1 vss {0.15f*wscale}
Cs3_2 s3_2 vss {0.15f*wscale}
Cs4_0 s4_0 vss {0.15f*wscale}
Cs4_1 s4_1 vss {0.15f*wscale}
Cs4_2 s4_2 vss {0.15f*wscale}
Cs5_0 s5_0 vss {0.15f*wscale}
Cs5_1 s5_1 vss {0.15f*wscale}
Cs5_2 s5_2 vss {0.15f*wscale}
Cs6_0 s6_0 vss {0.15f*wscale}
Cs6_1 s6_1 vss {0.15f*wscale}
Cs6_2 s6_2 vss {0.15f*wscale}
Cs7_0 s7_0 vss {0.15f*wscale}
Cs7_1 s7_1 vss {0.15f*wscale}
Cs7_2 s7_2 vss {0.15f*wscale}
Cs8_0 s8_0 vss {0.15f*wscale}
Cs8_1 s8_1 vss {0.15f*wscale}
Cs8_2 s8_2 vss {0.15f*wscale}
Cs9_0 s9_0 vss {0.15f*wscale}
Cs9_1 s9_1 vss {0.15f*wscale}
Cs9_2 s9_2 vss {0.15f*wscale}
Cs10_0 s10_0 vss {0.15f*wscale}
Cs10_1 s10_1 vss {0.15f*wscale}
Cs10_2 s10_2 vss {0.15f*wscale}
Creceive receive vss {0.15f*wscale}
.ends trunk_a
