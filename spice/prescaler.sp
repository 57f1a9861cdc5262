.subckt prescaler vdd vss clk rst q qb
* first flop, fed back from the second through fb
Na1 a1 fb vdd vdd pmos_lvt l=20n nfin=3 $ series pair, wide for 11 GHz at ss
Na2 s1 clk a1 vdd pmos_lvt l=20n nfin=3
Na3 s1 fb vss vss nmos_lvt l=20n nfin=2
* reset overpowers the series pmos pair so the divider parks at o1 low, o2 high
Na4 s1 rst vss vss nmos_lvt l=20n nfin=3
Na5 y1 clk vdd vdd pmos_lvt l=20n nfin=2
Na6 y1 s1 b1 vss nmos_lvt l=20n nfin=3
Na7 b1 clk vss vss nmos_lvt l=20n nfin=3
Na8 o1 y1 vdd vdd pmos_lvt l=20n nfin=3
Na9 o1 clk c1 vss nmos_lvt l=20n nfin=3
Na10 c1 y1 vss vss nmos_lvt l=20n nfin=3

* second flop
Nb1 a2 o1 vdd vdd pmos_lvt l=20n nfin=3
Nb2 s2 clk a2 vdd pmos_lvt l=20n nfin=3
Nb3 s2 o1 vss vss nmos_lvt l=20n nfin=2
Nb5 y2 clk vdd vdd pmos_lvt l=20n nfin=2
Nb6 y2 s2 b2 vss nmos_lvt l=20n nfin=3
Nb7 b2 clk vss vss nmos_lvt l=20n nfin=3
Nb8 o2 y2 vdd vdd pmos_lvt l=20n nfin=3
Nb9 o2 clk c2 vss nmos_lvt l=20n nfin=3
Nb10 c2 y2 vss vss nmos_lvt l=20n nfin=3

* odd inversion closing the johnson loop
Nf1 fb o2 vdd vdd pmos_lvt l=20n nfin=2
Nf2 fb o2 vss vss nmos_lvt l=20n nfin=2

* outputs
Nq1 q fb vdd vdd pmos_lvt l=20n nfin=4 $ drives the counter's 21 clock fins
Nq2 q fb vss vss nmos_lvt l=20n nfin=4
Nn1 qb o2 vdd vdd pmos_lvt l=20n nfin=3
Nn2 qb o2 vss vss nmos_lvt l=20n nfin=3

Ca1 a1 vss {0.15f*wscale}
Cs1 s1 vss {0.15f*wscale}
Cy1 y1 vss {0.15f*wscale}
Cb1 b1 vss {0.15f*wscale}
Co1 o1 vss {0.15f*wscale}
Cc1 c1 vss {0.15f*wscale}
Ca2 a2 vss {0.15f*wscale}
Cs2 s2 vss {0.15f*wscale}
Cy2 y2 vss {0.15f*wscale}
Cb2 b2 vss {0.15f*wscale}
Co2 o2 vss {0.15f*wscale}
Cc2 c2 vss {0.15f*wscale}
Cfb fb vss {0.15f*wscale}
.ends prescaler
