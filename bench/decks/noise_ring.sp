dart-spine dco ring devices at one instant of the cycle, drain-current noise

* Every terminal is held at the voltage that the ring node had at that instant, so each probe's drain
* source carries exactly its own device's noise current (read through hout as 1 V per A).
vstim stim 0 0 ac 1
rstim stim 0 1k
vnode1 g1 0 {v_n1}
vnode2 g2 0 {v_n2}
vnode3 g3 0 {v_n3}
vrail r 0 {v_rail}

* stage k drives node k from node k-1
n1n d1n g3 0 0 nmos_lvt l={ring_n_l} nfin={ring_n_nfin}
vd1n d1n 0 {v_n1}
hout1n o1n 0 vd1n 1
n1p d1p g3 r r pmos_lvt l={ring_p_l} nfin={ring_p_nfin}
vd1p d1p 0 {v_n1}
hout1p o1p 0 vd1p 1
n2n d2n g1 0 0 nmos_lvt l={ring_n_l} nfin={ring_n_nfin}
vd2n d2n 0 {v_n2}
hout2n o2n 0 vd2n 1
n2p d2p g1 r r pmos_lvt l={ring_p_l} nfin={ring_p_nfin}
vd2p d2p 0 {v_n2}
hout2p o2p 0 vd2p 1
n3n d3n g2 0 0 nmos_lvt l={ring_n_l} nfin={ring_n_nfin}
vd3n d3n 0 {v_n3}
hout3n o3n 0 vd3n 1
n3p d3p g2 r r pmos_lvt l={ring_p_l} nfin={ring_p_nfin}
vd3p d3p 0 {v_n3}
hout3p o3p 0 vd3p 1

* ngspice numbers the plots noise1, noise3, ... in the order of the analyses
.control
op
noise v(o1n) vstim dec 1 1e3 1e9
setplot noise1
wrdata ring_1n.txt onoise_spectrum
noise v(o1p) vstim dec 1 1e3 1e9
setplot noise3
wrdata ring_1p.txt onoise_spectrum
noise v(o2n) vstim dec 1 1e3 1e9
setplot noise5
wrdata ring_2n.txt onoise_spectrum
noise v(o2p) vstim dec 1 1e3 1e9
setplot noise7
wrdata ring_2p.txt onoise_spectrum
noise v(o3n) vstim dec 1 1e3 1e9
setplot noise9
wrdata ring_3n.txt onoise_spectrum
noise v(o3p) vstim dec 1 1e3 1e9
setplot noise11
wrdata ring_3p.txt onoise_spectrum
.endc
.end
