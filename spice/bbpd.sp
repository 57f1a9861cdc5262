* threshold offset hooks, 0 in the product and drawn per seed by the loop bench's
* detector copies
.subckt bbpd vdd vss ref div div_b early
+ dvt_ref1n=0 dvt_ref1p=0 dvt_ref2n=0 dvt_ref2p=0 dvt_div1n=0 dvt_div1p=0 dvt_div2n=0 dvt_div2p=0
+ dvt_divb1n=0 dvt_divb1p=0 dvt_divb2n=0 dvt_divb2p=0 dvt_tail=0 dvt_in1=0 dvt_in2=0 dvt_bridge=0
+ dvt_lat1n=0 dvt_lat2n=0 dvt_lat1p=0 dvt_lat2p=0 dvt_pre1=0 dvt_pre2=0 dvt_pre3=0 dvt_pre4=0
+ dvt_sq1=0 dvt_sq2=0 dvt_sq3=0 dvt_sq4=0 dvt_sqb1=0 dvt_sqb2=0 dvt_sqb3=0 dvt_sqb4=0
+ dvt_ckbn=0 dvt_ckbp=0 dvt_m1=0 dvt_m2=0 dvt_m3=0 dvt_m4=0 dvt_m5=0 dvt_m6=0
+ dvt_m7=0 dvt_m8=0 dvt_m9=0 dvt_m10=0 dvt_s1=0 dvt_s2=0 dvt_s3=0 dvt_s4=0
+ dvt_s5=0 dvt_s6=0 dvt_s7=0 dvt_s8=0 dvt_s9=0 dvt_s10=0

* reference buffer
Nref1n refn ref vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt_ref1n} $ the whole ref input load, 2+2 fins
Nref1p refn ref vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt_ref1p}
Nref2n ck refn vss vss nmos_lvt l=20n nfin=4 delvtrand={dvt_ref2n} $ drives 11+7 fins of clock gates
Nref2p ck refn vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt_ref2p}

* div buffers
* long channels and the wider second stage make these buffers lag the clock
* buffer by the sense amplifier's sampling delay, so the aperture offset is
* near zero and follows the corner
Ndiv1n divn div vss vss nmos_lvt l=40n nfin=2 delvtrand={dvt_div1n}
Ndiv1p divn div vdd vdd pmos_lvt l=40n nfin=2 delvtrand={dvt_div1p}
Ndiv2n dp divn vss vss nmos_lvt l=40n nfin=6 delvtrand={dvt_div2n}
Ndiv2p dp divn vdd vdd pmos_lvt l=40n nfin=6 delvtrand={dvt_div2p}

Ndivb1n divbn div_b vss vss nmos_lvt l=40n nfin=2 delvtrand={dvt_divb1n}
Ndivb1p divbn div_b vdd vdd pmos_lvt l=40n nfin=2 delvtrand={dvt_divb1p}
Ndivb2n dm divbn vss vss nmos_lvt l=40n nfin=6 delvtrand={dvt_divb2n}
Ndivb2p dm divbn vdd vdd pmos_lvt l=40n nfin=6 delvtrand={dvt_divb2p}

* strongarm
Ntail t ck vss vss nmos_lvt l=20n nfin=8 delvtrand={dvt_tail}
Nin1 x1 dp t vss nmos_lvt l=20n nfin=6 delvtrand={dvt_in1}
Nin2 x2 dm t vss nmos_lvt l=20n nfin=6 delvtrand={dvt_in2}
* div moves on after the decision and cuts off one input device, so this
* bridge keeps a discharge path open until the latch has regenerated
Nbridge x1 vdd x2 vss nmos_lvt l=20n nfin=1 delvtrand={dvt_bridge}
Nlat1n o1 o2 x1 vss nmos_lvt l=20n nfin=2 delvtrand={dvt_lat1n}
Nlat2n o2 o1 x2 vss nmos_lvt l=20n nfin=2 delvtrand={dvt_lat2n}
Nlat1p o1 o2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt_lat1p}
Nlat2p o2 o1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt_lat2p}
Npre1 o1 ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt_pre1}
Npre2 o2 ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt_pre2}
Npre3 x1 ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt_pre3} $ no memory of the last decision on x1, x2
Npre4 x2 ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt_pre4}

* set-reset latch, q set when o1 falls
* o1 and o2 drive the foot of each stack, where the gate sits on an inverted
* channel whichever way the latch holds. On top, the load would follow the
* last decision and bias the next one.
Nsq1 q o1 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt_sq1} $ strong set, 1-fin hold device keeps qb light
Nsq2 q qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt_sq2}
Nsq3 q qb sq vss nmos_lvt l=20n nfin=2 delvtrand={dvt_sq3}
Nsq4 sq o1 vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt_sq4}
Nsqb1 qb o2 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt_sqb1}
Nsqb2 qb q vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt_sqb2}
Nsqb3 qb q sqb vss nmos_lvt l=20n nfin=2 delvtrand={dvt_sqb3}
Nsqb4 sqb o2 vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt_sqb4}

* retiming flop on the falling edge of ref
Nckbn ckb ck vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt_ckbn}
Nckbp ckb ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt_ckbp}

* master, open while ref is high
Nm1 ma q vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt_m1}
Nm2 m ckb ma vdd pmos_lvt l=20n nfin=1 delvtrand={dvt_m2}
Nm3 m ck mb vss nmos_lvt l=20n nfin=1 delvtrand={dvt_m3}
Nm4 mb q vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt_m4}
Nm5 mh m vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt_m5}
Nm6 mh m vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt_m6}
Nm7 mfa mh vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt_m7}
Nm8 m ck mfa vdd pmos_lvt l=20n nfin=1 delvtrand={dvt_m8}
Nm9 m ckb mfb vss nmos_lvt l=20n nfin=1 delvtrand={dvt_m9}
Nm10 mfb mh vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt_m10}

* slave
Ns1 sa mh vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt_s1}
Ns2 s ck sa vdd pmos_lvt l=20n nfin=1 delvtrand={dvt_s2}
Ns3 s ckb sb vss nmos_lvt l=20n nfin=1 delvtrand={dvt_s3}
Ns4 sb mh vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt_s4}
Ns5 early s vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt_s5} $ drives the logic input and its wire
Ns6 early s vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt_s6}
Ns7 sfa early vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt_s7}
Ns8 s ckb sfa vdd pmos_lvt l=20n nfin=1 delvtrand={dvt_s8}
Ns9 s ck sfb vss nmos_lvt l=20n nfin=1 delvtrand={dvt_s9}
Ns10 sfb early vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt_s10}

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
