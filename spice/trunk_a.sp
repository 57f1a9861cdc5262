.subckt trunk_a vdd vss in out

* input taper
Nin1_n taper in vss vss nmos_lvt l=20n nfin=18 $ 33 fins on the line's output; wider nmos for a low threshold, so the output stage's slower rise costs no duty
Nin1_p taper in vdd vdd pmos_lvt l=20n nfin=15
Nin2_n drive taper vss vss nmos_lvt l=20n nfin=56 $ fanout of about three; with the first stage's ratio this holds the duty change within 0.15 % at tt, ss and ff behind the line's 20-fin output stage
Nin2_p drive taper vdd vdd pmos_lvt l=20n nfin=48

* segment 1, 100 um in two sections
* At ff the spine bench stopped on a time step too small in single runs with repeaters of 120,
* 200 and 240 fins and ran every point with 190. Its +1 % supply run with doubled wires stopped
* with 190 and with the earlier 48-fin repeaters alike. The stopped runs that were retried with
* a 1 ps step limit all ran.
Nr1n s1_0 drive vss vss nmos_lvt l=20n nfin=190 $ least delay at ss with the wire loads doubled, flat within 2 ps from 170 to 240 fins
Nr1p s1_0 drive vdd vdd pmos_lvt l=20n nfin=190 $ equal to the nmos, because rise and fall cancel over each pair of repeaters
Xw1_0 vss s1_0 s1_1 wire
Xw1_1 vss s1_1 s1_2 wire

* segment 2, 100 um in two sections
Nr2n s2_0 s1_2 vss vss nmos_lvt l=20n nfin=190
Nr2p s2_0 s1_2 vdd vdd pmos_lvt l=20n nfin=190
Xw2_0 vss s2_0 s2_1 wire
Xw2_1 vss s2_1 s2_2 wire

* segment 3, 100 um in two sections
Nr3n s3_0 s2_2 vss vss nmos_lvt l=20n nfin=190
Nr3p s3_0 s2_2 vdd vdd pmos_lvt l=20n nfin=190
Xw3_0 vss s3_0 s3_1 wire
Xw3_1 vss s3_1 s3_2 wire

* segment 4, 100 um in two sections
Nr4n s4_0 s3_2 vss vss nmos_lvt l=20n nfin=190
Nr4p s4_0 s3_2 vdd vdd pmos_lvt l=20n nfin=190
Xw4_0 vss s4_0 s4_1 wire
Xw4_1 vss s4_1 s4_2 wire

* segment 5, 100 um in two sections
Nr5n s5_0 s4_2 vss vss nmos_lvt l=20n nfin=190
Nr5p s5_0 s4_2 vdd vdd pmos_lvt l=20n nfin=190
Xw5_0 vss s5_0 s5_1 wire
Xw5_1 vss s5_1 s5_2 wire

* segment 6, 100 um in two sections
Nr6n s6_0 s5_2 vss vss nmos_lvt l=20n nfin=190
Nr6p s6_0 s5_2 vdd vdd pmos_lvt l=20n nfin=190
Xw6_0 vss s6_0 s6_1 wire
Xw6_1 vss s6_1 s6_2 wire

* segment 7, 100 um in two sections
Nr7n s7_0 s6_2 vss vss nmos_lvt l=20n nfin=190
Nr7p s7_0 s6_2 vdd vdd pmos_lvt l=20n nfin=190
Xw7_0 vss s7_0 s7_1 wire
Xw7_1 vss s7_1 s7_2 wire

* segment 8, 100 um in two sections
Nr8n s8_0 s7_2 vss vss nmos_lvt l=20n nfin=190
Nr8p s8_0 s7_2 vdd vdd pmos_lvt l=20n nfin=190
Xw8_0 vss s8_0 s8_1 wire
Xw8_1 vss s8_1 s8_2 wire

* segment 9, 100 um in two sections
Nr9n s9_0 s8_2 vss vss nmos_lvt l=20n nfin=190
Nr9p s9_0 s8_2 vdd vdd pmos_lvt l=20n nfin=190
Xw9_0 vss s9_0 s9_1 wire
Xw9_1 vss s9_1 s9_2 wire

* segment 10, 100 um in two sections
* The last repeater drives the far end's wire load and the comparator directly, because a
* receiver, with the stage it then needs in the taper, added 11 to 16 ps at ss with the wire
* loads doubled.
Nr10n s10_0 s9_2 vss vss nmos_lvt l=20n nfin=190
Nr10p s10_0 s9_2 vdd vdd pmos_lvt l=20n nfin=190
Xw10_0 vss s10_0 s10_1 wire
Xw10_1 vss s10_1 out wire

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
.ends trunk_a
