.subckt div2 vdd vss clk q

* tspc toggle flop, output fed back to its own input
Na1 a o vdd vdd pmos_lvt l=20n nfin=3 $ series pair, wide for 10.3 GHz at ff and 6.8 GHz at ss
Na2 s clk a vdd pmos_lvt l=20n nfin=3
Na3 s o vss vss nmos_lvt l=20n nfin=2
Ny1 y clk vdd vdd pmos_lvt l=20n nfin=2
Ny2 y s b vss nmos_lvt l=20n nfin=3 $ y falls first on the slower path to a rising o
Ny3 b clk vss vss nmos_lvt l=20n nfin=3
* o rises only after y has fallen, so the pull-up is wide and the pull-down narrow to
* give both edges of o the same delay from clk; this sets the duty cycle at q
No1 o y vdd vdd pmos_lvt l=20n nfin=4
No2 o clk c vss nmos_lvt l=20n nfin=2
No3 c y vss vss nmos_lvt l=20n nfin=2

* output buffer
Nx1 x o vss vss nmos_lvt l=20n nfin=3 $ balanced, the flop sets the duty cycle alone
Nx2 x o vdd vdd pmos_lvt l=20n nfin=3
Nq1 q x vss vss nmos_lvt l=20n nfin=6 $ root wire and both delay line inputs
Nq2 q x vdd vdd pmos_lvt l=20n nfin=6

Ca a vss {0.15f*wscale}
Cs s vss {0.15f*wscale}
Cy y vss {0.15f*wscale}
Cb b vss {0.15f*wscale}
Co o vss {0.15f*wscale}
Cc c vss {0.15f*wscale}
Cx x vss {0.15f*wscale}
.ends div2
