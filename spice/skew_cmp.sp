* every device has its own threshold offset parameter, 0 in the product and
* set from seeded draws by the mismatch benches
.subckt skew_cmp vdd vss a b swap early
+ dvt_swn1=0 dvt_swp1=0 dvt_swn2=0 dvt_swp2=0 dvt_da_n=0 dvt_da_p=0 dvt_db_n=0 dvt_db_p=0
+ dvt_do1n=0 dvt_do1p=0 dvt_do2n=0 dvt_do2p=0 dvt_cb_n=0 dvt_cb_p=0 dvt_ca_n=0 dvt_ca_p=0
+ dvt_co1n=0 dvt_co1p=0 dvt_co2n=0 dvt_co2p=0 dvt_p1n=0 dvt_p1p=0 dvt_p2n=0 dvt_p2p=0
+ dvt_m1n=0 dvt_m1p=0 dvt_m2n=0 dvt_m2p=0 dvt_k1n=0 dvt_k1p=0 dvt_k2n=0 dvt_k2p=0
+ dvt_u1n=0 dvt_u1p=0 dvt_u2n=0 dvt_u2p=0 dvt_tail=0 dvt_in1=0 dvt_in2=0 dvt_bridge=0
+ dvt_lat1n=0 dvt_lat2n=0 dvt_lat1p=0 dvt_lat2p=0 dvt_pre1=0 dvt_pre2=0 dvt_pre3=0 dvt_pre4=0
+ dvt_sq1=0 dvt_sq2=0 dvt_sq3=0 dvt_sq4=0 dvt_sqb1=0 dvt_sqb2=0 dvt_sqb3=0 dvt_sqb4=0
+ dvt_ckbn=0 dvt_ckbp=0 dvt_m1=0 dvt_m2=0 dvt_m3=0 dvt_m4=0 dvt_m5=0 dvt_m6=0
+ dvt_m7=0 dvt_m8=0 dvt_m9=0 dvt_m10=0 dvt_s1=0 dvt_s2=0 dvt_s3=0 dvt_s4=0
+ dvt_s5=0 dvt_s6=0 dvt_s7=0 dvt_s8=0 dvt_s9=0 dvt_s10=0

* swap buffer
Nswn1 swap_n swap vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt_swn1}
Nswp1 swap_n swap vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt_swp1}
Nswn2 swap_t swap_n vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt_swn2}
Nswp2 swap_t swap_n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt_swp2}

* data mux, a when swap is low
* The two muxes are the same cell with the inputs crossed, and each of a and b
* drives one branch of each, so both inputs see the same load. A transmission
* gate adds little more than an RC delay, so a threshold offset in a branch
* moves the edge far less than in a tri-state inverter, which left about
* 0.8 ps sigma after chopping (tt).
Nda_n data_x swap_n a vss nmos_lvt l=20n nfin=4 delvtrand={dvt_da_n} $ 4 fins (15 mV sigma), because chopping cancels offsets after the muxes only
Nda_p data_x swap_t a vdd pmos_lvt l=20n nfin=4 delvtrand={dvt_da_p}
Ndb_n data_x swap_t b vss nmos_lvt l=20n nfin=4 delvtrand={dvt_db_n}
Ndb_p data_x swap_n b vdd pmos_lvt l=20n nfin=4 delvtrand={dvt_db_p}
Ndo1n data_n data_x vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt_do1n}
Ndo1p data_n data_x vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt_do1p}
Ndo2n data data_n vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt_do2n}
Ndo2p data data_n vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt_do2p}

* clock mux, b when swap is low
Ncb_n clock_x swap_n b vss nmos_lvt l=20n nfin=4 delvtrand={dvt_cb_n}
Ncb_p clock_x swap_t b vdd pmos_lvt l=20n nfin=4 delvtrand={dvt_cb_p}
Nca_n clock_x swap_t a vss nmos_lvt l=20n nfin=4 delvtrand={dvt_ca_n}
Nca_p clock_x swap_n a vdd pmos_lvt l=20n nfin=4 delvtrand={dvt_ca_p}
Nco1n clock_n clock_x vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt_co1n}
Nco1p clock_n clock_x vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt_co1p}
Nco2n clock clock_n vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt_co2n}
Nco2p clock clock_n vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt_co2p}

* data buffers
* dm is taken from data_n, one inverter ahead of data, and its weaker first
* stage makes up most of that. What is left is the same in both swap states,
* so chopping removes it with the rest of the sense amplifier's own offset.
Np1n dp1 data vss vss nmos_lvt l=40n nfin=2 delvtrand={dvt_p1n} $ long channel as in the bbpd; the nominal offset stays within 0.6 ps at tt, ss and ff
Np1p dp1 data vdd vdd pmos_lvt l=40n nfin=2 delvtrand={dvt_p1p}
Np2n dp dp1 vss vss nmos_lvt l=40n nfin=6 delvtrand={dvt_p2n}
Np2p dp dp1 vdd vdd pmos_lvt l=40n nfin=6 delvtrand={dvt_p2p}
Nm1n dm1 data_n vss vss nmos_lvt l=40n nfin=1 delvtrand={dvt_m1n} $ 1 fin delays dm by about the inverter that data has and data_n lacks
Nm1p dm1 data_n vdd vdd pmos_lvt l=40n nfin=1 delvtrand={dvt_m1p}
Nm2n dm dm1 vss vss nmos_lvt l=40n nfin=6 delvtrand={dvt_m2n}
Nm2p dm dm1 vdd vdd pmos_lvt l=40n nfin=6 delvtrand={dvt_m2p}

* clock buffer, and the copy of the data_n buffer that evens the mux loads
Nk1n ck1 clock vss vss nmos_lvt l=40n nfin=2 delvtrand={dvt_k1n} $ same gate as the data buffer, equal mux loads
Nk1p ck1 clock vdd vdd pmos_lvt l=40n nfin=2 delvtrand={dvt_k1p}
Nk2n ck ck1 vss vss nmos_lvt l=20n nfin=6 delvtrand={dvt_k2n} $ drives 12 fins of the strongarm and 6 of the retiming flop
Nk2p ck ck1 vdd vdd pmos_lvt l=20n nfin=6 delvtrand={dvt_k2p}
Nu1n du1 clock_n vss vss nmos_lvt l=40n nfin=1 delvtrand={dvt_u1n} $ copy of the dm1 stage
Nu1p du1 clock_n vdd vdd pmos_lvt l=40n nfin=1 delvtrand={dvt_u1p}
Nu2n du du1 vss vss nmos_lvt l=40n nfin=6 delvtrand={dvt_u2n} $ load on du1 equal to that on dm1
Nu2p du du1 vdd vdd pmos_lvt l=40n nfin=6 delvtrand={dvt_u2p}

* strongarm, as in the bbpd
Ntail t ck vss vss nmos_lvt l=20n nfin=8 delvtrand={dvt_tail}
Nin1 x1 dp t vss nmos_lvt l=20n nfin=6 delvtrand={dvt_in1}
Nin2 x2 dm t vss nmos_lvt l=20n nfin=6 delvtrand={dvt_in2}
* data moves on after the decision and cuts off one input device, so this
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
* channel whichever way the latch holds
Nsq1 q o1 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt_sq1} $ strong set, 1-fin hold device keeps qb light
Nsq2 q qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt_sq2}
Nsq3 q qb sq vss nmos_lvt l=20n nfin=2 delvtrand={dvt_sq3}
Nsq4 sq o1 vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt_sq4}
Nsqb1 qb o2 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt_sqb1}
Nsqb2 qb q vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt_sqb2}
Nsqb3 qb q sqb vss nmos_lvt l=20n nfin=2 delvtrand={dvt_sqb3}
Nsqb4 sqb o2 vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt_sqb4}

* retiming flop on the falling edge of the clock
Nckbn ckb ck vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt_ckbn}
Nckbp ckb ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt_ckbp}

* master, open while the clock is high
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
Cswap_n swap_n vss {0.15f*wscale}
Cswap_t swap_t vss {0.15f*wscale}
Cdata_x data_x vss {0.15f*wscale}
Cdata_n data_n vss {0.15f*wscale}
Cdata data vss {0.15f*wscale}
Cclock_x clock_x vss {0.15f*wscale}
Cclock_n clock_n vss {0.15f*wscale}
Cclock clock vss {0.15f*wscale}
Cdp1 dp1 vss {0.15f*wscale}
Cdp dp vss {0.15f*wscale}
Cdm1 dm1 vss {0.15f*wscale}
Cdm dm vss {0.15f*wscale}
Cck1 ck1 vss {0.15f*wscale}
Cck ck vss {0.15f*wscale}
Cdu1 du1 vss {0.15f*wscale}
Cdu du vss {0.15f*wscale}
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

.ends skew_cmp
