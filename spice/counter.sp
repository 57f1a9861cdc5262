.subckt counter_tspc vdd vss clk d q
Nm1 a d vdd vdd pmos_lvt l=20n nfin=2
Nm2 s clk a vdd pmos_lvt l=20n nfin=2
Nm3 s d vss vss nmos_lvt l=20n nfin=1
Nm4 y clk vdd vdd pmos_lvt l=20n nfin=1
Nm5 y s b vss nmos_lvt l=20n nfin=2
Nm6 b clk vss vss nmos_lvt l=20n nfin=2
Nm7 q y vdd vdd pmos_lvt l=20n nfin=2
Nm8 q clk c vss nmos_lvt l=20n nfin=2
Nm9 c y vss vss nmos_lvt l=20n nfin=2
Ca a vss {0.15f*wscale}
Cs s vss {0.15f*wscale}
Cy y vss {0.15f*wscale}
Cb b vss {0.15f*wscale}
Cc c vss {0.15f*wscale}
.ends counter_tspc

.subckt counter vdd vss clk n_sel1 n_sel0 div div_b
* three-flop shift register, oa = not a, ob = b, oc = c gated by n_sel
Xa vdd vss clk da oa counter_tspc
Xb vdd vss clk oa ob counter_tspc
Xc vdd vss clk dc oc counter_tspc

* dc = not (ob and (n_sel1 or n_sel0)), so c stays low in /4
Nc1 dc ob vdd vdd pmos_lvt l=20n nfin=1
Nc2 k n_sel1 vdd vdd pmos_lvt l=20n nfin=2
Nc3 dc n_sel0 k vdd pmos_lvt l=20n nfin=2
Nc4 dc ob h vss nmos_lvt l=20n nfin=2
Nc5 h n_sel1 vss vss nmos_lvt l=20n nfin=2
Nc6 h n_sel0 vss vss nmos_lvt l=20n nfin=2

* m45 high for /4 and /5
Nm1 m45 n_sel1 vdd vdd pmos_lvt l=20n nfin=1
Nm2 m45 n_sel1 vss vss nmos_lvt l=20n nfin=1

* da = not (oc or ob and (m45 or oa)); the ob and oa term breaks the 010/101 lock-up of /6
Na1 f oc vdd vdd pmos_lvt l=20n nfin=3
Na2 da ob f vdd pmos_lvt l=20n nfin=2
Na3 g m45 f vdd pmos_lvt l=20n nfin=3
Na4 da oa g vdd pmos_lvt l=20n nfin=3
Na5 da oc vss vss nmos_lvt l=20n nfin=1
Na6 da ob e vss nmos_lvt l=20n nfin=2
Na7 e m45 vss vss nmos_lvt l=20n nfin=2
Na8 e oa vss vss nmos_lvt l=20n nfin=2

* complementary outputs, the pass gate stands in for the extra inverter on div_b
No1 t vdd oa vss nmos_lvt l=20n nfin=1
No2 t vss oa vdd pmos_lvt l=20n nfin=1
No3 div t vdd vdd pmos_lvt l=20n nfin=2
No4 div t vss vss nmos_lvt l=20n nfin=2
No5 u oa vdd vdd pmos_lvt l=20n nfin=1
No6 u oa vss vss nmos_lvt l=20n nfin=1
No7 div_b u vdd vdd pmos_lvt l=20n nfin=2
No8 div_b u vss vss nmos_lvt l=20n nfin=2
* weak cross-coupled pair pulls the two crossings together
No9 div div_b vdd vdd pmos_lvt l=20n nfin=1
No10 div div_b vss vss nmos_lvt l=20n nfin=1
No11 div_b div vdd vdd pmos_lvt l=20n nfin=1
No12 div_b div vss vss nmos_lvt l=20n nfin=1

Cda da vss {0.15f*wscale}
Cdc dc vss {0.15f*wscale}
Coa oa vss {0.15f*wscale}
Cob ob vss {0.15f*wscale}
Coc oc vss {0.15f*wscale}
Ck k vss {0.15f*wscale}
Ch h vss {0.15f*wscale}
Cm45 m45 vss {0.15f*wscale}
Cf f vss {0.15f*wscale}
Cg g vss {0.15f*wscale}
Ce e vss {0.15f*wscale}
Ct t vss {0.15f*wscale}
Cu u vss {0.15f*wscale}
.ends counter
