skew_cmp chopped skew comparator at the trunk ends, b tracking its toggle point against a

* supplies
vsupply vdd 0 {vdd}

* trunk ends, each a source through its impedance, a predriver and an
* inverter of the trunk's last repeater size with the 20 fF end load; a and b
* have edges of the same shape
.func smooth(x) {x <= 0 ? 0 : (x >= 1 ? 1 : x*x*(3-2*x))}
.func phase(t, lead) {t - a_delay + lead*1e-12 - period*floor((t - a_delay + lead*1e-12)/period)}
ba a_source 0 v = {vdd}*u(time - {b_from})*(smooth(phase(time, 0)/15p) - smooth((phase(time, 0) - {half_period})/15p))
ra a_source a_in {500*rscale}
ca_in a_in 0 {1f*cscale}
Na1n a_mid a_in 0 0 nmos_lvt l=20n nfin=4
Na1p a_mid a_in vdd vdd pmos_lvt l=20n nfin=4
Na2n a a_mid 0 0 nmos_lvt l=20n nfin=16
Na2p a a_mid vdd vdd pmos_lvt l=20n nfin=16
ca_mid a_mid 0 {0.15f*wscale}
ca a 0 {20f*cscale*wscale}

* b leads a by v(track) ps; both sources take plain parameters, because a sum in braces inside
* them read wrong
bb b_source 0 v = {vdd}*u(time - {b_from})*(smooth(phase(time, v(track))/15p)
+ - smooth((phase(time, v(track)) - {half_period})/15p))
rb b_source b_in {500*rscale}
cb_in b_in 0 {1f*cscale}
Nb1n b_mid b_in 0 0 nmos_lvt l=20n nfin=4
Nb1p b_mid b_in vdd vdd pmos_lvt l=20n nfin=4
Nb2n b b_mid 0 0 nmos_lvt l=20n nfin=16
Nb2p b b_mid vdd vdd pmos_lvt l=20n nfin=16
cb_mid b_mid 0 {0.15f*wscale}
cb b 0 {20f*cscale*wscale}

* Once a cycle, after early has settled and before b's next edge, the lead moves by the step towards
* the toggle point: up while early reads a first. The steps halve down to a dither step.
vgate gate 0 pulse(0 1 {gate_from} 5p 5p {gate_width} {period})
bstep step 0 v = max({first_step}*pow(0.5, floor((time - {step_from})/{period})), {dither_step})
ctrack track 0 1p
btrack 0 track i = v(gate)*v(step)*(v(early) > {half_vdd} ? 1 : -1)*{track_gain}

* swap held by the logic
vswap swap_source 0 {swap*vdd}
rswap swap_source swap {500*rscale}

xcmp vdd 0 a b swap early skew_cmp
+ dvt_swn1={dvt_swn1} dvt_swp1={dvt_swp1} dvt_swn2={dvt_swn2} dvt_swp2={dvt_swp2} dvt_da_n={dvt_da_n} dvt_da_p={dvt_da_p}
+ dvt_db_n={dvt_db_n} dvt_db_p={dvt_db_p} dvt_do1n={dvt_do1n} dvt_do1p={dvt_do1p} dvt_do2n={dvt_do2n} dvt_do2p={dvt_do2p}
+ dvt_cb_n={dvt_cb_n} dvt_cb_p={dvt_cb_p} dvt_ca_n={dvt_ca_n} dvt_ca_p={dvt_ca_p} dvt_co1n={dvt_co1n} dvt_co1p={dvt_co1p}
+ dvt_co2n={dvt_co2n} dvt_co2p={dvt_co2p} dvt_p1n={dvt_p1n} dvt_p1p={dvt_p1p} dvt_p2n={dvt_p2n} dvt_p2p={dvt_p2p}
+ dvt_m1n={dvt_m1n} dvt_m1p={dvt_m1p} dvt_m2n={dvt_m2n} dvt_m2p={dvt_m2p} dvt_k1n={dvt_k1n} dvt_k1p={dvt_k1p}
+ dvt_k2n={dvt_k2n} dvt_k2p={dvt_k2p} dvt_u1n={dvt_u1n} dvt_u1p={dvt_u1p} dvt_u2n={dvt_u2n} dvt_u2p={dvt_u2p}
+ dvt_tail={dvt_tail} dvt_in1={dvt_in1} dvt_in2={dvt_in2} dvt_bridge={dvt_bridge} dvt_lat1n={dvt_lat1n} dvt_lat2n={dvt_lat2n}
+ dvt_lat1p={dvt_lat1p} dvt_lat2p={dvt_lat2p} dvt_pre1={dvt_pre1} dvt_pre2={dvt_pre2} dvt_pre3={dvt_pre3} dvt_pre4={dvt_pre4}
+ dvt_sq1={dvt_sq1} dvt_sq2={dvt_sq2} dvt_sq3={dvt_sq3} dvt_sq4={dvt_sq4} dvt_sqb1={dvt_sqb1} dvt_sqb2={dvt_sqb2}
+ dvt_sqb3={dvt_sqb3} dvt_sqb4={dvt_sqb4} dvt_ckbn={dvt_ckbn} dvt_ckbp={dvt_ckbp} dvt_m1={dvt_m1} dvt_m2={dvt_m2}
+ dvt_m3={dvt_m3} dvt_m4={dvt_m4} dvt_m5={dvt_m5} dvt_m6={dvt_m6} dvt_m7={dvt_m7} dvt_m8={dvt_m8}
+ dvt_m9={dvt_m9} dvt_m10={dvt_m10} dvt_s1={dvt_s1} dvt_s2={dvt_s2} dvt_s3={dvt_s3} dvt_s4={dvt_s4}
+ dvt_s5={dvt_s5} dvt_s6={dvt_s6} dvt_s7={dvt_s7} dvt_s8={dvt_s8} dvt_s9={dvt_s9} dvt_s10={dvt_s10}

* logic input and its wire on early
Nearly1 early_load early 0 0 nmos_lvt l=20n nfin=2
Nearly2 early_load early vdd vdd pmos_lvt l=20n nfin=2
cwire early 0 {1f*cscale}
cearly_load early_load 0 {0.15f*wscale}

* With the default charge tolerance ff stopped on a time step too small at a_in.
* The operating point failed at ff for some seeds (timestep too small at a_in,
* with noopiter too), so the run starts from the preset latch states instead.
.option chgtol=1e-18
.tran 0.1p {stop} 0 {max_step} uic
.control
set numdgt=16
run
wrdata wave.txt v(a) v(b) v(early) v(track) v(xcmp.q) v(xcmp.qb) v(xcmp.ck) v(xcmp.dp) v(xcmp.dm)
rusage time
.endc
.end
