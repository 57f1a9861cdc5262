.subckt trunk_a vdd vss in out

* input taper
Nin1_n taper in vss vss nmos_lvt l=20n nfin=6 $ light load on the delay line output
Nin1_p taper in vdd vdd pmos_lvt l=20n nfin=7
Nin2_n drive taper vss vss nmos_lvt l=20n nfin=14 $ fanout of about three on each stage
Nin2_p drive taper vdd vdd pmos_lvt l=20n nfin=16

* segment 1, 250 um in five sections
Nr1n s1_0 drive vss vss nmos_lvt l=20n nfin=36 $ near the optimum repeater for 500 ohm and 50 fF a segment
Nr1p s1_0 drive vdd vdd pmos_lvt l=20n nfin=42 $ wider than the nmos so that rise and fall match at ss and ff
Xw1_0 vss s1_0 s1_1 wire
Xw1_1 vss s1_1 s1_2 wire
Xw1_2 vss s1_2 s1_3 wire
Xw1_3 vss s1_3 s1_4 wire
Xw1_4 vss s1_4 s1_5 wire

* segment 2, 250 um in five sections
Nr2n s2_0 s1_5 vss vss nmos_lvt l=20n nfin=36
Nr2p s2_0 s1_5 vdd vdd pmos_lvt l=20n nfin=42
Xw2_0 vss s2_0 s2_1 wire
Xw2_1 vss s2_1 s2_2 wire
Xw2_2 vss s2_2 s2_3 wire
Xw2_3 vss s2_3 s2_4 wire
Xw2_4 vss s2_4 s2_5 wire

* segment 3, 250 um in five sections
Nr3n s3_0 s2_5 vss vss nmos_lvt l=20n nfin=36
Nr3p s3_0 s2_5 vdd vdd pmos_lvt l=20n nfin=42
Xw3_0 vss s3_0 s3_1 wire
Xw3_1 vss s3_1 s3_2 wire
Xw3_2 vss s3_2 s3_3 wire
Xw3_3 vss s3_3 s3_4 wire
Xw3_4 vss s3_4 s3_5 wire

* segment 4, 250 um in five sections
Nr4n s4_0 s3_5 vss vss nmos_lvt l=20n nfin=36
Nr4p s4_0 s3_5 vdd vdd pmos_lvt l=20n nfin=42
Xw4_0 vss s4_0 s4_1 wire
Xw4_1 vss s4_1 s4_2 wire
Xw4_2 vss s4_2 s4_3 wire
Xw4_3 vss s4_3 s4_4 wire
Xw4_4 vss s4_4 s4_5 wire

* receiver at the far end
Nout1_n receive s4_5 vss vss nmos_lvt l=20n nfin=4 $ small, the wire end is slow and resistive
Nout1_p receive s4_5 vdd vdd pmos_lvt l=20n nfin=5
Nout2_n out receive vss vss nmos_lvt l=20n nfin=10 $ 20 fF and the comparator input
Nout2_p out receive vdd vdd pmos_lvt l=20n nfin=12

Ctaper taper vss {0.15f*wscale}
Cdrive drive vss {0.15f*wscale}
Cs1_0 s1_0 vss {0.15f*wscale}
Cs1_1 s1_1 vss {0.15f*wscale}
Cs1_2 s1_2 vss {0.15f*wscale}
Cs1_3 s1_3 vss {0.15f*wscale}
Cs1_4 s1_4 vss {0.15f*wscale}
Cs1_5 s1_5 vss {0.15f*wscale}
Cs2_0 s2_0 vss {0.15f*wscale}
Cs2_1 s2_1 vss {0.15f*wscale}
Cs2_2 s2_2 vss {0.15f*wscale}
Cs2_3 s2_3 vss {0.15f*wscale}
Cs2_4 s2_4 vss {0.15f*wscale}
Cs2_5 s2_5 vss {0.15f*wscale}
Cs3_0 s3_0 vss {0.15f*wscale}
Cs3_1 s3_1 vss {0.15f*wscale}
Cs3_2 s3_2 vss {0.15f*wscale}
Cs3_3 s3_3 vss {0.15f*wscale}
Cs3_4 s3_4 vss {0.15f*wscale}
Cs3_5 s3_5 vss {0.15f*wscale}
Cs4_0 s4_0 vss {0.15f*wscale}
Cs4_1 s4_1 vss {0.15f*wscale}
Cs4_2 s4_2 vss {0.15f*wscale}
Cs4_3 s4_3 vss {0.15f*wscale}
Cs4_4 s4_4 vss {0.15f*wscale}
Cs4_5 s4_5 vss {0.15f*wscale}
Creceive receive vss {0.15f*wscale}
.ends trunk_a
