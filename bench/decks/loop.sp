dart-spine loop bench, transistors and co-simulated logic
* the bench script adds the corner header, the cells or behavioural models, .param values and presets
.func bit(value, index) {floor(value/pow(2, index)) - 2*floor(value/pow(2, index + 1))}

* supply and enable
vsupply vdd 0 {vdd}
venable enable_source 0 {vdd}
renable enable_source en {500*rscale}

* reference through its source impedance
* The start pulse loads the preset codes. The periodic edges follow from reference_delay and are left out
* (reference_on = 0) in the probe run, which holds the logic at its presets.
vstart reference_source reference_periodic pwl(0 0 {start_pulse} 0 {start_pulse+edge} {vdd}
+ {start_width} {vdd} {start_width+edge} 0)
vperiodic reference_periodic 0 pulse(0 {reference_on*vdd} {reference_delay} {edge} {edge}
+ {reference_period/2-edge} {reference_period})
rreference reference_source ref {500*rscale}
vreset reset_source 0 pwl(0 0 {release} 0 {release+edge} {vdd})

* analog blocks
xbias vdd 0 en vbp bias
xdco vdd 0 vbp band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ dither dco_out dco
xprescaler vdd 0 dco_out 0 div4 div4_b prescaler
* div4_b has no load in the loop. Without this wire capacitance its edge fell 0.56 V within one 2 ps step
* and the ff probe stopped on a time step too small at 1.06 ns.
cwire_div4_b div4_b 0 {0.15f*wscale}
xcounter vdd 0 div4 nsel1 nsel0 div div_b counter
xdetector vdd 0 ref div div_b early bbpd
* early carries the logic input and wire that the detector fit loads it with
nearly_n early_load early 0 0 nmos_lvt l=20n nfin=2
nearly_p early_load early vdd vdd pmos_lvt l=20n nfin=2
cwire_early early 0 {1f*cscale}
cearly_load early_load 0 {0.15f*wscale}

* div2 and the inputs of both delay lines, on their own supply so that the loop's power is the PLL's
vspine spine_supply 0 {vdd}
xdiv2 spine_supply 0 dco_out root div2
nroot_n root_load root 0 0 nmos_lvt l=20n nfin=2
nroot_p root_load root spine_supply spine_supply pmos_lvt l=20n nfin=2
croot_load root_load 0 {0.15f*wscale}

* register fields, one level per bit
vn_sel1 n_sel1 0 {vdd*bit(n_sel, 1)}
vn_sel0 n_sel0 0 {vdd*bit(n_sel, 0)}
vgear5_kp_select0 gear5_kp_select0 0 {vdd*bit(gear5_kp_select, 0)}
vstart_gear2 start_gear2 0 {vdd*bit(start_gear, 2)}
vstart_gear1 start_gear1 0 {vdd*bit(start_gear, 1)}
vstart_gear0 start_gear0 0 {vdd*bit(start_gear, 0)}
vpreset_fine15 preset_fine15 0 {vdd*bit(preset_fine, 15)}
vpreset_fine14 preset_fine14 0 {vdd*bit(preset_fine, 14)}
vpreset_fine13 preset_fine13 0 {vdd*bit(preset_fine, 13)}
vpreset_fine12 preset_fine12 0 {vdd*bit(preset_fine, 12)}
vpreset_fine11 preset_fine11 0 {vdd*bit(preset_fine, 11)}
vpreset_fine10 preset_fine10 0 {vdd*bit(preset_fine, 10)}
vpreset_fine9 preset_fine9 0 {vdd*bit(preset_fine, 9)}
vpreset_fine8 preset_fine8 0 {vdd*bit(preset_fine, 8)}
vpreset_fine7 preset_fine7 0 {vdd*bit(preset_fine, 7)}
vpreset_fine6 preset_fine6 0 {vdd*bit(preset_fine, 6)}
vpreset_fine5 preset_fine5 0 {vdd*bit(preset_fine, 5)}
vpreset_fine4 preset_fine4 0 {vdd*bit(preset_fine, 4)}
vpreset_fine3 preset_fine3 0 {vdd*bit(preset_fine, 3)}
vpreset_fine2 preset_fine2 0 {vdd*bit(preset_fine, 2)}
vpreset_fine1 preset_fine1 0 {vdd*bit(preset_fine, 1)}
vpreset_fine0 preset_fine0 0 {vdd*bit(preset_fine, 0)}
vpreset_band4 preset_band4 0 {vdd*bit(preset_band, 4)}
vpreset_band3 preset_band3 0 {vdd*bit(preset_band, 3)}
vpreset_band2 preset_band2 0 {vdd*bit(preset_band, 2)}
vpreset_band1 preset_band1 0 {vdd*bit(preset_band, 1)}
vpreset_band0 preset_band0 0 {vdd*bit(preset_band, 0)}
vstart_state1 start_state1 0 {vdd*bit(start_state, 1)}
vstart_state0 start_state0 0 {vdd*bit(start_state, 0)}
vlock_threshold6 lock_threshold6 0 {vdd*bit(lock_threshold, 6)}
vlock_threshold5 lock_threshold5 0 {vdd*bit(lock_threshold, 5)}
vlock_threshold4 lock_threshold4 0 {vdd*bit(lock_threshold, 4)}
vlock_threshold3 lock_threshold3 0 {vdd*bit(lock_threshold, 3)}
vlock_threshold2 lock_threshold2 0 {vdd*bit(lock_threshold, 2)}
vlock_threshold1 lock_threshold1 0 {vdd*bit(lock_threshold, 1)}
vlock_threshold0 lock_threshold0 0 {vdd*bit(lock_threshold, 0)}
vlock_window6 lock_window6 0 {vdd*bit(lock_window, 6)}
vlock_window5 lock_window5 0 {vdd*bit(lock_window, 5)}
vlock_window4 lock_window4 0 {vdd*bit(lock_window, 4)}
vlock_window3 lock_window3 0 {vdd*bit(lock_window, 3)}
vlock_window2 lock_window2 0 {vdd*bit(lock_window, 2)}
vlock_window1 lock_window1 0 {vdd*bit(lock_window, 1)}
vlock_window0 lock_window0 0 {vdd*bit(lock_window, 0)}
vshift_threshold4 shift_threshold4 0 {vdd*bit(shift_threshold, 4)}
vshift_threshold3 shift_threshold3 0 {vdd*bit(shift_threshold, 3)}
vshift_threshold2 shift_threshold2 0 {vdd*bit(shift_threshold, 2)}
vshift_threshold1 shift_threshold1 0 {vdd*bit(shift_threshold, 1)}
vshift_threshold0 shift_threshold0 0 {vdd*bit(shift_threshold, 0)}
vgear_min_cycles7 gear_min_cycles7 0 {vdd*bit(gear_min_cycles, 7)}
vgear_min_cycles6 gear_min_cycles6 0 {vdd*bit(gear_min_cycles, 6)}
vgear_min_cycles5 gear_min_cycles5 0 {vdd*bit(gear_min_cycles, 5)}
vgear_min_cycles4 gear_min_cycles4 0 {vdd*bit(gear_min_cycles, 4)}
vgear_min_cycles3 gear_min_cycles3 0 {vdd*bit(gear_min_cycles, 3)}
vgear_min_cycles2 gear_min_cycles2 0 {vdd*bit(gear_min_cycles, 2)}
vgear_min_cycles1 gear_min_cycles1 0 {vdd*bit(gear_min_cycles, 1)}
vgear_min_cycles0 gear_min_cycles0 0 {vdd*bit(gear_min_cycles, 0)}
vki_codes19 ki_codes19 0 {vdd*bit(ki_gear5, 3)}
vki_codes18 ki_codes18 0 {vdd*bit(ki_gear5, 2)}
vki_codes17 ki_codes17 0 {vdd*bit(ki_gear5, 1)}
vki_codes16 ki_codes16 0 {vdd*bit(ki_gear5, 0)}
vki_codes15 ki_codes15 0 {vdd*bit(ki_gear4, 3)}
vki_codes14 ki_codes14 0 {vdd*bit(ki_gear4, 2)}
vki_codes13 ki_codes13 0 {vdd*bit(ki_gear4, 1)}
vki_codes12 ki_codes12 0 {vdd*bit(ki_gear4, 0)}
vki_codes11 ki_codes11 0 {vdd*bit(ki_gear3, 3)}
vki_codes10 ki_codes10 0 {vdd*bit(ki_gear3, 2)}
vki_codes9 ki_codes9 0 {vdd*bit(ki_gear3, 1)}
vki_codes8 ki_codes8 0 {vdd*bit(ki_gear3, 0)}
vki_codes7 ki_codes7 0 {vdd*bit(ki_gear2, 3)}
vki_codes6 ki_codes6 0 {vdd*bit(ki_gear2, 2)}
vki_codes5 ki_codes5 0 {vdd*bit(ki_gear2, 1)}
vki_codes4 ki_codes4 0 {vdd*bit(ki_gear2, 0)}
vki_codes3 ki_codes3 0 {vdd*bit(ki_gear1, 3)}
vki_codes2 ki_codes2 0 {vdd*bit(ki_gear1, 2)}
vki_codes1 ki_codes1 0 {vdd*bit(ki_gear1, 1)}
vki_codes0 ki_codes0 0 {vdd*bit(ki_gear1, 0)}

* logic
ainputs [ref div4 reset_source early] [dref ddiv4 dreset_source dearly] logic_in
aregisters [
+ n_sel1 n_sel0 gear5_kp_select0 start_gear2 start_gear1 start_gear0 preset_fine15 preset_fine14 preset_fine13
+ preset_fine12 preset_fine11 preset_fine10 preset_fine9 preset_fine8 preset_fine7 preset_fine6 preset_fine5
+ preset_fine4 preset_fine3 preset_fine2 preset_fine1 preset_fine0 preset_band4 preset_band3 preset_band2
+ preset_band1 preset_band0 start_state1 start_state0 lock_threshold6 lock_threshold5 lock_threshold4
+ lock_threshold3 lock_threshold2
+ lock_threshold1 lock_threshold0 lock_window6 lock_window5 lock_window4 lock_window3 lock_window2
+ lock_window1 lock_window0 shift_threshold4 shift_threshold3 shift_threshold2 shift_threshold1
+ shift_threshold0 gear_min_cycles7 gear_min_cycles6 gear_min_cycles5 gear_min_cycles4 gear_min_cycles3
+ gear_min_cycles2 gear_min_cycles1 gear_min_cycles0 ki_codes19 ki_codes18 ki_codes17 ki_codes16 ki_codes15
+ ki_codes14 ki_codes13 ki_codes12 ki_codes11 ki_codes10 ki_codes9 ki_codes8 ki_codes7 ki_codes6 ki_codes5
+ ki_codes4 ki_codes3 ki_codes2 ki_codes1 ki_codes0
+ ] [
+ dn_sel1 dn_sel0 dgear5_kp_select0 dstart_gear2 dstart_gear1 dstart_gear0 dpreset_fine15 dpreset_fine14
+ dpreset_fine13 dpreset_fine12 dpreset_fine11 dpreset_fine10 dpreset_fine9 dpreset_fine8 dpreset_fine7
+ dpreset_fine6 dpreset_fine5 dpreset_fine4 dpreset_fine3 dpreset_fine2 dpreset_fine1 dpreset_fine0
+ dpreset_band4 dpreset_band3 dpreset_band2 dpreset_band1 dpreset_band0 dstart_state1 dstart_state0
+ dlock_threshold6 dlock_threshold5
+ dlock_threshold4 dlock_threshold3 dlock_threshold2 dlock_threshold1 dlock_threshold0 dlock_window6
+ dlock_window5 dlock_window4 dlock_window3 dlock_window2 dlock_window1 dlock_window0 dshift_threshold4
+ dshift_threshold3 dshift_threshold2 dshift_threshold1 dshift_threshold0 dgear_min_cycles7 dgear_min_cycles6
+ dgear_min_cycles5 dgear_min_cycles4 dgear_min_cycles3 dgear_min_cycles2 dgear_min_cycles1 dgear_min_cycles0
+ dki_codes19 dki_codes18 dki_codes17 dki_codes16 dki_codes15 dki_codes14 dki_codes13 dki_codes12 dki_codes11
+ dki_codes10 dki_codes9 dki_codes8 dki_codes7 dki_codes6 dki_codes5 dki_codes4 dki_codes3 dki_codes2
+ dki_codes1 dki_codes0
+ ] logic_in
* The bridge and logic delays are not whole picoseconds. With a whole-picosecond maximum step, a chain of whole
* picoseconds put a code change on an accepted time point to within rounding, and ngspice stopped on a
* time step too small (ss, 5.53 ns).
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=2.3p fall_delay=2.3p)
alogic [
+ dn_sel1 dn_sel0 dgear5_kp_select0 dstart_gear2 dstart_gear1 dstart_gear0 dpreset_fine15 dpreset_fine14
+ dpreset_fine13 dpreset_fine12 dpreset_fine11 dpreset_fine10 dpreset_fine9 dpreset_fine8 dpreset_fine7
+ dpreset_fine6 dpreset_fine5 dpreset_fine4 dpreset_fine3 dpreset_fine2 dpreset_fine1 dpreset_fine0
+ dpreset_band4 dpreset_band3 dpreset_band2 dpreset_band1 dpreset_band0 dearly dreset_source ddiv4 dref
+ dstart_state1 dstart_state0 dlock_threshold6 dlock_threshold5 dlock_threshold4 dlock_threshold3 dlock_threshold2
+ dlock_threshold1
+ dlock_threshold0 dlock_window6 dlock_window5 dlock_window4 dlock_window3 dlock_window2 dlock_window1
+ dlock_window0 dshift_threshold4 dshift_threshold3 dshift_threshold2 dshift_threshold1 dshift_threshold0
+ dgear_min_cycles7 dgear_min_cycles6 dgear_min_cycles5 dgear_min_cycles4 dgear_min_cycles3 dgear_min_cycles2
+ dgear_min_cycles1 dgear_min_cycles0 dki_codes19 dki_codes18 dki_codes17 dki_codes16 dki_codes15 dki_codes14
+ dki_codes13 dki_codes12 dki_codes11 dki_codes10 dki_codes9 dki_codes8 dki_codes7 dki_codes6 dki_codes5
+ dki_codes4 dki_codes3 dki_codes2 dki_codes1 dki_codes0
+ ] [
+ dnsel1 dnsel0 dgear2 dgear1 dgear0 dlock ddither dfine9 dfine8 dfine7 dfine6 dfine5 dfine4 dfine3 dfine2
+ dfine1 dfine0 dband4 dband3 dband2 dband1 dband0
+ ] logic
.model logic d_cosim(simulation={logic_library} delay=5.4p)
aoutputs [
+ dnsel1 dnsel0 dgear2 dgear1 dgear0 dlock ddither dfine9 dfine8 dfine7 dfine6 dfine5 dfine4 dfine3 dfine2
+ dfine1 dfine0 dband4 dband3 dband2 dband1 dband0
+ ] [
+ nsel1_drive nsel0_drive gear2_drive gear1_drive gear0_drive lock_drive dither_drive fine9_drive fine8_drive
+ fine7_drive fine6_drive fine5_drive fine4_drive fine3_drive fine2_drive fine1_drive fine0_drive band4_drive
+ band3_drive band2_drive band1_drive band0_drive
+ ] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} input_load=1f t_rise=10p t_fall=10p)
* Every code net is driven through a source impedance, as from a logic gate. Bridge outputs tied
* straight to the DCO's bank gates stopped the loop on a time step too small at a bridge branch.
rdrive_nsel1 nsel1_drive nsel1 {500*rscale}
rdrive_nsel0 nsel0_drive nsel0 {500*rscale}
rdrive_gear2 gear2_drive gear2 {500*rscale}
rdrive_gear1 gear1_drive gear1 {500*rscale}
rdrive_gear0 gear0_drive gear0 {500*rscale}
rdrive_lock lock_drive lock {500*rscale}
rdrive_dither dither_drive dither {500*rscale}
rdrive_fine9 fine9_drive fine9 {500*rscale}
rdrive_fine8 fine8_drive fine8 {500*rscale}
rdrive_fine7 fine7_drive fine7 {500*rscale}
rdrive_fine6 fine6_drive fine6 {500*rscale}
rdrive_fine5 fine5_drive fine5 {500*rscale}
rdrive_fine4 fine4_drive fine4 {500*rscale}
rdrive_fine3 fine3_drive fine3 {500*rscale}
rdrive_fine2 fine2_drive fine2 {500*rscale}
rdrive_fine1 fine1_drive fine1 {500*rscale}
rdrive_fine0 fine0_drive fine0 {500*rscale}
rdrive_band4 band4_drive band4 {500*rscale}
rdrive_band3 band3_drive band3 {500*rscale}
rdrive_band2 band2_drive band2 {500*rscale}
rdrive_band1 band1_drive band1 {500*rscale}
rdrive_band0 band0_drive band0 {500*rscale}
cwire_nsel1 nsel1 0 {0.15f*wscale}
cwire_nsel0 nsel0 0 {0.15f*wscale}
cwire_gear2 gear2 0 {0.15f*wscale}
cwire_gear1 gear1 0 {0.15f*wscale}
cwire_gear0 gear0 0 {0.15f*wscale}
cwire_lock lock 0 {0.15f*wscale}
cwire_dither dither 0 {0.15f*wscale}
cwire_fine9 fine9 0 {0.15f*wscale}
cwire_fine8 fine8 0 {0.15f*wscale}
cwire_fine7 fine7 0 {0.15f*wscale}
cwire_fine6 fine6 0 {0.15f*wscale}
cwire_fine5 fine5 0 {0.15f*wscale}
cwire_fine4 fine4 0 {0.15f*wscale}
cwire_fine3 fine3 0 {0.15f*wscale}
cwire_fine2 fine2 0 {0.15f*wscale}
cwire_fine1 fine1 0 {0.15f*wscale}
cwire_fine0 fine0 0 {0.15f*wscale}
cwire_band4 band4 0 {0.15f*wscale}
cwire_band3 band3 0 {0.15f*wscale}
cwire_band2 band2 0 {0.15f*wscale}
cwire_band1 band1 0 {0.15f*wscale}
cwire_band0 band0 0 {0.15f*wscale}

* codes as numbers
bfine_units fine_units 0 v=(8*(v(fine9)+v(fine8)+v(fine7)+v(fine6)+v(fine5)+v(fine4)+v(fine3))
+ +4*v(fine2)+2*v(fine1)+v(fine0))/{vdd}
bgear gear 0 v=(4*v(gear2)+2*v(gear1)+v(gear0))/{vdd}

* Trapezoidal integration stopped on a time step too small at a bridge output (tt), so the gear method is used.
.option method=gear
.tran 1p {tstop} 0 {maximum_step}

* the probe records the rail and bias nets, whose last values preset the step run
.csparam record_state={record_state}
.control
run
wrdata wave.txt v(ref) v(div) v(div4) v(lock) v(fine_units) v(gear) v(dither) i(vsupply) v(early)
if record_state > 0
  wrdata state.txt v(vbp) v(xdco.vr) v(xbias.enb) v(xbias.vbr) v(xbias.vs) v(xbias.vy) v(xbias.vb) v(xbias.va) v(xbias.vdeg) v(xbias.vo) v(xbias.vt) v(xbias.vz)
+ v(xbias.vg1) v(xbias.vg2) v(xbias.help) v(xbias.helpb) v(xbias.vk) v(xbias.vu) v(xbias.vj) v(xbias.byp) v(xbias.bypb) v(xbias.ed) v(xbias.ed1) v(xbias.ed2)
end
.endc
.end
