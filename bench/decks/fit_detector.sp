fit_detector bang-bang detector fed by the counter, reference on a vernier against div

* supplies
vsupply vdd 0 {vdd}
vcounter counter_supply 0 {vdd}

* counter clock, the prescaler output through its source impedance and a two-stage buffer
vclock clock_source 0 pulse(0 {vdd} {clock_delay} 15p 15p {clock_period/2-15p} {clock_period})
rclock clock_source clock_in {500*rscale}
cclock clock_in 0 {1f*cscale}
Nclock1 clock_mid clock_in vdd vdd pmos_lvt l=20n nfin=2
Nclock2 clock_mid clock_in 0 0 nmos_lvt l=20n nfin=2
Nclock3 clock clock_mid vdd vdd pmos_lvt l=20n nfin=4
Nclock4 clock clock_mid 0 0 nmos_lvt l=20n nfin=4
cclock_mid clock_mid 0 {0.15f*wscale}

* ratio select held by the logic
vselect1 select1_source 0 {select1*vdd}
vselect0 select0_source 0 {select0*vdd}
rselect1 select1_source select1 {500*rscale}
rselect0 select0_source select0 {500*rscale}

xcounter counter_supply 0 clock select1 select0 div div_b counter

* reference through its source impedance, one vernier step later every cycle
vref ref_source 0 pulse(0 {vdd} {ref_delay} 15p 15p {ref_period/2-15p} {ref_period})
rref ref_source ref {500*rscale}

xdetector vdd 0 ref div div_b early bbpd

* logic input and its wire on early
Nearly1 early_load early 0 0 nmos_lvt l=20n nfin=2
Nearly2 early_load early vdd vdd pmos_lvt l=20n nfin=2
cwire early 0 {1f*cscale}
cearly_load early_load 0 {0.15f*wscale}

* The counter's node charges lie below the default charge tolerance, which stopped its own bench on a
* time step too small at ff.
.option chgtol=1e-18
.tran 0.1p {stop} 0 {max_step} uic
.control
set numdgt=16
run
wrdata wave.txt v(ref) v(div) v(div_b) v(xdetector.q) v(xdetector.qb) v(early) v(clock)
.endc
.end
