settle_divider prescaler and counter clocked as by the DCO, loaded as in the loop
* the bench script adds the corner header, the cells, .param values and presets
.func bit(value, index) {floor(value/pow(2, index)) - 2*floor(value/pow(2, index + 1))}

* supplies
vsupply vdd 0 {vdd}
vspine spine_supply 0 {vdd}

* clock through its source impedance and a copy of the DCO's last two output stages, high at t = 0
vclock clock_source 0 pulse({vdd} 0 {clock_delay} 15p 15p {clock_period/2-15p} {clock_period})
rclock clock_source clock_in {500*rscale}
cclock clock_in 0 {1f*cscale}
Nbuffer1n buffer clock_in 0 0 nmos_lvt l=20n nfin=6
Nbuffer1p buffer clock_in vdd vdd pmos_lvt l=20n nfin=8
Nbuffer2n dco_out buffer 0 0 nmos_lvt l=20n nfin=8
Nbuffer2p dco_out buffer vdd vdd pmos_lvt l=20n nfin=10
cbuffer buffer 0 {0.15f*wscale}

* dividers, detector and div2 as in the loop deck
xprescaler vdd 0 dco_out 0 div4 div4_b prescaler
cwire_div4_b div4_b 0 {0.15f*wscale}
xcounter vdd 0 div4 nsel1 nsel0 div div_b counter
xdetector vdd 0 ref div div_b early bbpd
nearly_n early_load early 0 0 nmos_lvt l=20n nfin=2
nearly_p early_load early vdd vdd pmos_lvt l=20n nfin=2
cwire_early early 0 {1f*cscale}
cearly_load early_load 0 {0.15f*wscale}
xdiv2 spine_supply 0 dco_out root div2
nroot_n root_load root 0 0 nmos_lvt l=20n nfin=2
nroot_p root_load root spine_supply spine_supply pmos_lvt l=20n nfin=2
croot_load root_load 0 {0.15f*wscale}

* ratio select as the logic drives it
vnsel1 nsel1_drive 0 {vdd*bit(n_sel, 1)}
vnsel0 nsel0_drive 0 {vdd*bit(n_sel, 0)}
rdrive_nsel1 nsel1_drive nsel1 {500*rscale}
rdrive_nsel0 nsel0_drive nsel0 {500*rscale}
cwire_nsel1 nsel1 0 {0.15f*wscale}
cwire_nsel0 nsel0 0 {0.15f*wscale}

* reference through its source impedance; reference_on = 0 leaves it low
vreference reference_source 0 pulse(0 {reference_on*vdd} {reference_delay} 15p 15p
+ {reference_period/2-15p} {reference_period})
rreference reference_source ref {500*rscale}

.option method=gear
.tran 0.1p {stop} 0 {maximum_step}
.control
run
wrdata wave.txt v(dco_out) v(div4) v(div) v(div_b) v(ref) v(early)
.endc
.end
