.subckt bbpd vdd vss ref div div_b early

* reference buffer
Nref1n refn ref vss vss nmos_lvt l=20n nfin=2 $ the whole ref input load, 2+2 fins
Nref1p refn ref vdd vdd pmos_lvt l=20n nfin=2
Nref2n ck refn vss vss nmos_lvt l=20n nfin=4 $ drives 11+7 fins of clock gates
Nref2p ck refn vdd vdd pmos_lvt l=20n nfin=4

* div buffers
* long channels and the wider second stage make these buffers lag the clock
* buffer by the sense amplifier's sampling delay, so the aperture offset is
* near zero and follows the corner
Ndiv1n divn div vss vss nmos_lvt l=40n nfin=2
Ndiv1p divn div vdd vdd pmos_lvt l=40n nfin=2
Ndiv2n dp divn vss vss nmos_lvt l=40n nfin=6
Ndiv2p dp divn vdd vdd pmos_lvt l=40n nfin=6

Ndivb1n divbn div_b vss vss nmos_lvt l=40n nfin=2
Ndivb1p divbn div_b vdd vdd pmos_lvt l=40n nfin=2
Ndivb2n dm divbn vss vss nmos_lvt l=40n nfin=6
Ndivb2p dm divbn vdd vdd pmos_lvt l=40n nfin=6

* strongarm
Ntail t ck vss vss nmos_lvt l=20n nfin=8
Nin1 x1 dp t vss nmos_lvt l=20n nfin=6
Nin2 x2 dm t vss nmos_lvt l=20n nfin=6
* div moves on after the decision and cuts off one input device, so this
* bridge keeps a discharge path open until the latch has regenerated
Nbridge x1 vdd x2 vss nmos_lvt l=20n nfin=1
Nlat1n o1 o2 x1 vss nmos_lvt l=20n nfin=2
Nlat2n o2 o1 x2 vss nmos_lvt l=20n nfin=2
Nlat1p o1 o2 vdd vdd pmos_lvt l=20n nfin=2
Nlat2p o2 o1 vdd vdd pmos_lvt l=20n nfin=2
Npre1 o1 ck vdd vdd pmos_lvt l=20n nfin=1
Npre2 o2 ck vdd vdd pmos_lvt l=20n nfin=1
Npre3 x1 ck vdd vdd pmos_lvt l=20n nfin=1 $ no memory of the last decision on x1, x2
Npre4 x2 ck vdd vdd pmos_lvt l=20n nfin=1

* set-reset latch, q set when o1 falls
* o1 and o2 drive the foot of each stack, where the gate sits on an inverted
* channel whichever way the latch holds. On top, the load would follow the
* last decision and bias the next one.
Nsq1 q o1 vdd vdd pmos_lvt l=20n nfin=4 $ strong set, 1-fin hold device keeps qb light
Nsq2 q qb vdd vdd pmos_lvt l=20n nfin=1
Nsq3 q qb sq vss nmos_lvt l=20n nfin=2
Nsq4 sq o1 vss vss nmos_lvt l=20n nfin=2
Nsqb1 qb o2 vdd vdd pmos_lvt l=20n nfin=4
Nsqb2 qb q vdd vdd pmos_lvt l=20n nfin=1
Nsqb3 qb q sqb vss nmos_lvt l=20n nfin=2
Nsqb4 sqb o2 vss vss nmos_lvt l=20n nfin=2

* retiming flop on the falling edge of ref
Nckbn ckb ck vss vss nmos_lvt l=20n nfin=1
Nckbp ckb ck vdd vdd pmos_lvt l=20n nfin=1

* master, open while ref is high
Nm1 ma q vdd vdd pmos_lvt l=20n nfin=1
Nm2 m ckb ma vdd pmos_lvt l=20n nfin=1
Nm3 m ck mb vss nmos_lvt l=20n nfin=1
Nm4 mb q vss vss nmos_lvt l=20n nfin=1
Nm5 mh m vss vss nmos_lvt l=20n nfin=1
Nm6 mh m vdd vdd pmos_lvt l=20n nfin=1
Nm7 mfa mh vdd vdd pmos_lvt l=20n nfin=1
Nm8 m ck mfa vdd pmos_lvt l=20n nfin=1
Nm9 m ckb mfb vss nmos_lvt l=20n nfin=1
Nm10 mfb mh vss vss nmos_lvt l=20n nfin=1

* slave
Ns1 sa mh vdd vdd pmos_lvt l=20n nfin=1
Ns2 s ck sa vdd pmos_lvt l=20n nfin=1
Ns3 s ckb sb vss nmos_lvt l=20n nfin=1
Ns4 sb mh vss vss nmos_lvt l=20n nfin=1
Ns5 early s vss vss nmos_lvt l=20n nfin=2 $ drives the logic input and its wire
Ns6 early s vdd vdd pmos_lvt l=20n nfin=2
Ns7 sfa early vdd vdd pmos_lvt l=20n nfin=1
Ns8 s ckb sfa vdd pmos_lvt l=20n nfin=1
Ns9 s ck sfb vss nmos_lvt l=20n nfin=1
Ns10 sfb early vss vss nmos_lvt l=20n nfin=1

* local nets
Crefn refn vss {0.15f*wscale}
Cck ck vss {0.15f*wscale}
Cdivn divn vss {0.15f*wscale}
Cdp dp vss {0.15f*wscale}
Cdivbn divbn vss {0.15f*wscale}
Cdm dm vss {0.15f*wscale}
Ct t vss {0.15f*wscale}
Cx1 x1 vss {0.15f*wscale}
Cx2 x2 vss {0.15f*wscale}
Co1 o1 vss {0.15f*wscale}
Co2 o2 vss {0.15f*wscale}
Cq q vss {0.15f*wscale}
Cqb qb vss {0.15f*wscale}
Csq sq vss {0.15f*wscale}
Csqb sqb vss {0.15f*wscale}
Cckb ckb vss {0.15f*wscale}
Cma ma vss {0.15f*wscale}
Cm m vss {0.15f*wscale}
Cmb mb vss {0.15f*wscale}
Cmh mh vss {0.15f*wscale}
Cmfa mfa vss {0.15f*wscale}
Cmfb mfb vss {0.15f*wscale}
Csa sa vss {0.15f*wscale}
Cs s vss {0.15f*wscale}
Csb sb vss {0.15f*wscale}
Csfa sfa vss {0.15f*wscale}
Csfb sfb vss {0.15f*wscale}

.ends bbpd
