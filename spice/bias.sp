.subckt bias vdd vss en vbp

* enable
Nen_n enb en vss vss nmos_lvt l=20n nfin=1
Nen_p enb en vdd vdd pmos_lvt l=20n nfin=1
Noff vbp en vdd vdd pmos_lvt l=20n nfin=2 $ en low parks vbp at vdd and stops the dco
Nsoff vs enb vss vss nmos_lvt l=20n nfin=1
Nyoff vy enb vss vss nmos_lvt l=20n nfin=1

* reference core
* Pa and Pb are replicas of the dco header. The amplifier holds vb at vs, so both replicas and the header
* sit at about the same drain voltage and their currents hold against vdd together.
Npa vs vbp vdd vdd pmos_lvt l=40n nfin=12
Npb vb vbp vdd vdd pmos_lvt l=40n nfin=12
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
Nmd vbp vy vss vss nmos_lvt l=40n nfin=4
Npd vbp vbp vdd vdd pmos_lvt l=40n nfin=4
Cbp vbp vdd {0.5p*cscale}

* start-up, pulls vbp down while vs or vb is low
Nsu_p1 vk enb vdd vdd pmos_lvt l=20n nfin=2
Nsu_p2 vu vs vk vdd pmos_lvt l=20n nfin=2
Nsu_p3 vu vb vk vdd pmos_lvt l=20n nfin=2
Nsu_n1 vu vs vj vss nmos_lvt l=20n nfin=8 $ low threshold, well below the running vs and vb
Nsu_n2 vj vb vss vss nmos_lvt l=20n nfin=8
Nsu_n3 vu enb vss vss nmos_lvt l=20n nfin=1
Nsu vbp vu vss vss nmos_lvt l=20n nfin=4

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
.ends bias
