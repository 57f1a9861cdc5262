.subckt bias vdd vss en vbp

* enable
Nen_n enb en vss vss nmos_lvt l=20n nfin=1
Nen_p enb en vdd vdd pmos_lvt l=20n nfin=1
Noff vbr en vdd vdd pmos_lvt l=20n nfin=2 $ en low parks vbr, and vbp through the bypass, at vdd and stops the dco
Nsoff vs enb vss vss nmos_lvt l=20n nfin=1
Nyoff vy enb vss vss nmos_lvt l=20n nfin=1

* reference core
* Pa and Pb are replicas of the dco header. The amplifier holds vb at vs, so both replicas and the header
* sit at about the same drain voltage and their currents hold against vdd together.
Npa vs vbr vdd vdd pmos_lvt l=40n nfin=12
Npb vb vbr vdd vdd pmos_lvt l=40n nfin=12
Nm1s vs vs va vss nmos_lvt l=40n nfin=24 $ lifts vs near the ring rail
Nm1 va va vss vss nmos_lvt l=40n nfin=128 $ weak inversion
Nm2 vb va vdeg vss nmos_lvt l=40n nfin=512 $ 4x density ratio
Nmr vdeg vs vss vss nmos_lvt l=40n nfin=6 $ triode, sets the current with the pair above

* error amplifier
Nap vo vs vt vss nmos_lvt l=80n nfin=2
Nam vy vb vt vss nmos_lvt l=80n nfin=2
Nal vo vo vdd vdd pmos_lvt l=80n nfin=2
Nar vy vo vdd vdd pmos_lvt l=80n nfin=2
Nat vt en vss vss nmos_lvt l=80n nfin=1 $ tail on en, so the amplifier never starves at start-up
Cc vy vz {1p*cscale}
Rz vz vss {4000*rscale} $ zero for phase margin at ff
Nmd vbr vy vss vss nmos_lvt l=40n nfin=4
Npd vbr vbr vdd vdd pmos_lvt l=40n nfin=4
Cbp vbr vdd {0.5p*cscale}

* helper output stage
* While the bypass is closed, Cf hangs on vbr and the small output stage alone settled too slowly at ss.
* A copy 48 times its size drives vbr until the bypass opens.
Nmd2 vbr vg1 vss vss nmos_lvt l=40n nfin=192 $ 48 times Nmd
Npd2 vbr vg2 vdd vdd pmos_lvt l=40n nfin=192 $ 48 times Npd
Ng1_n vy help vg1 vss nmos_lvt l=20n nfin=4
Ng1_p vy helpb vg1 vdd pmos_lvt l=20n nfin=4
Ng1_off vg1 helpb vss vss nmos_lvt l=20n nfin=1
Ng2_n vbr help vg2 vss nmos_lvt l=20n nfin=2
Ng2_p vbr helpb vg2 vdd pmos_lvt l=20n nfin=2
Ng2_off vg2 help vdd vdd pmos_lvt l=20n nfin=1

* start-up, pulls vbr down while vs or vb is low
Nsu_p1 vk enb vdd vdd pmos_lvt l=20n nfin=2
Nsu_p2 vu vs vk vdd pmos_lvt l=20n nfin=2
Nsu_p3 vu vb vk vdd pmos_lvt l=20n nfin=2
Nsu_n1 vu vs vj vss nmos_lvt l=20n nfin=8 $ low threshold, well below the running vs and vb
Nsu_n2 vj vb vss vss nmos_lvt l=20n nfin=8
Nsu_n3 vu enb vss vss nmos_lvt l=20n nfin=1
Nsu vbr vu vss vss nmos_lvt l=20n nfin=16 $ wide enough to slew Cf through the bypass

* header gate filter
* The header gate follows vbr through a 1 kHz low-pass whose capacitor goes to vdd, so the reference's
* noise above the corner is cut and the gate moves with vdd at high frequency. Header gate leakage
* through Rf lifts vbp above vbr, by 0.76 mV at tt and 1.6 mV at ss.
Rf vbr vbp {4meg*rscale} $ small noise current into Cf, small leakage drop
Cf vbp vdd {40p*cscale} $ puts Rf's own noise well under the reference's at 1 MHz
Nbyp_n vbr byp vbp vss nmos_lvt l=20n nfin=64 $ bypass, wide so that Cf follows vbr during start-up
Nbyp_p vbr bypb vbp vdd pmos_lvt l=20n nfin=64 $ carries vbp near vdd

* bypass timing
* The bypass closes when en falls and opens once the loop has settled with Cf attached, about 160 ns
* after en rises at tt (100 ns at ff, 235 ns at ss, and the delay scales with rscale and cscale).
Rdly en ed {600k*rscale}
Cdly ed vss {0.4p*cscale}
Nrst ed enb vss vss nmos_lvt l=20n nfin=2 $ empties Cdly while en is low
Nbi1_n ed1 ed vss vss nmos_lvt l=20n nfin=1
Nbi1_p ed1 ed vdd vdd pmos_lvt l=20n nfin=1
Nbi2_n ed2 ed1 vss vss nmos_lvt l=20n nfin=1
Nbi2_p ed2 ed1 vdd vdd pmos_lvt l=20n nfin=1
Nbi3_n byp ed2 vss vss nmos_lvt l=20n nfin=2
Nbi3_p byp ed2 vdd vdd pmos_lvt l=20n nfin=2
Nbi4_n bypb byp vss vss nmos_lvt l=20n nfin=2
Nbi4_p bypb byp vdd vdd pmos_lvt l=20n nfin=2

* The helper turns off two gate delays after the bypass opens, so its step on vbr does not reach vbp.
Nbi5_n help bypb vss vss nmos_lvt l=20n nfin=2
Nbi5_p help bypb vdd vdd pmos_lvt l=20n nfin=2
Nbi6_n helpb help vss vss nmos_lvt l=20n nfin=2
Nbi6_p helpb help vdd vdd pmos_lvt l=20n nfin=2

* local wiring
Cw_enb enb vss {0.15f*wscale}
Cw_va va vss {0.15f*wscale}
Cw_vs vs vss {0.15f*wscale}
Cw_vb vb vss {0.15f*wscale}
Cw_vdeg vdeg vss {0.15f*wscale}
Cw_vo vo vss {0.15f*wscale}
Cw_vt vt vss {0.15f*wscale}
Cw_vy vy vss {0.15f*wscale}
Cw_vz vz vss {0.15f*wscale}
Cw_vk vk vss {0.15f*wscale}
Cw_vu vu vss {0.15f*wscale}
Cw_vj vj vss {0.15f*wscale}
Cw_vbr vbr vss {0.15f*wscale}
Cw_vg1 vg1 vss {0.15f*wscale}
Cw_vg2 vg2 vss {0.15f*wscale}
Cw_ed ed vss {0.15f*wscale}
Cw_ed1 ed1 vss {0.15f*wscale}
Cw_ed2 ed2 vss {0.15f*wscale}
Cw_byp byp vss {0.15f*wscale}
Cw_bypb bypb vss {0.15f*wscale}
Cw_help help vss {0.15f*wscale}
Cw_helpb helpb vss {0.15f*wscale}
.ends bias
