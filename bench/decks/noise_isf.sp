dart-spine dco impulse sensitivity, charge kicks on the ring nodes

vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en {500*rscale}

* codes
vcode_band4 band4_drive 0 {band4_level*vdd}
rcode_band4 band4_drive band4 {500*rscale}
vcode_band3 band3_drive 0 {band3_level*vdd}
rcode_band3 band3_drive band3 {500*rscale}
vcode_band2 band2_drive 0 {band2_level*vdd}
rcode_band2 band2_drive band2 {500*rscale}
vcode_band1 band1_drive 0 {band1_level*vdd}
rcode_band1 band1_drive band1 {500*rscale}
vcode_band0 band0_drive 0 {band0_level*vdd}
rcode_band0 band0_drive band0 {500*rscale}
vcode_fine9 fine9_drive 0 {fine9_level*vdd}
rcode_fine9 fine9_drive fine9 {500*rscale}
vcode_fine8 fine8_drive 0 {fine8_level*vdd}
rcode_fine8 fine8_drive fine8 {500*rscale}
vcode_fine7 fine7_drive 0 {fine7_level*vdd}
rcode_fine7 fine7_drive fine7 {500*rscale}
vcode_fine6 fine6_drive 0 {fine6_level*vdd}
rcode_fine6 fine6_drive fine6 {500*rscale}
vcode_fine5 fine5_drive 0 {fine5_level*vdd}
rcode_fine5 fine5_drive fine5 {500*rscale}
vcode_fine4 fine4_drive 0 {fine4_level*vdd}
rcode_fine4 fine4_drive fine4 {500*rscale}
vcode_fine3 fine3_drive 0 {fine3_level*vdd}
rcode_fine3 fine3_drive fine3 {500*rscale}
vcode_fine2 fine2_drive 0 {fine2_level*vdd}
rcode_fine2 fine2_drive fine2 {500*rscale}
vcode_fine1 fine1_drive 0 {fine1_level*vdd}
rcode_fine1 fine1_drive fine1 {500*rscale}
vcode_fine0 fine0_drive 0 {fine0_level*vdd}
rcode_fine0 fine0_drive fine0 {500*rscale}
vcode_dither dither_drive 0 {dither_level*vdd}
rcode_dither dither_drive dither {500*rscale}

xbias vdd 0 en vbp bias
xdco vdd 0 vbp band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dither out dco

* prescaler clock input, on its own supply
vload load_supply 0 {vdd}
nload_n load out 0 0 nmos_lvt l=20n nfin=3
nload_p load out load_supply load_supply pmos_lvt l=20n nfin=3
cload load 0 {0.15f*wscale}

* Kicks are trapezoids of kick_charge, one node at a time in turn n1, n2, n3, then a few of twice the
* charge on n1 to check that the response is linear. Their signs alternate, so the charge that they
* leave on the rail averages out and the period stays where the kick schedule expects it.
ikick1 0 xdco.n1 pulse(0 {kick_charge/(kick_edge+kick_flat)} {kick_start} {kick_edge} {kick_edge} {kick_flat} {6*kick_spacing} {kicks_per_node/2})
ikick2 0 xdco.n2 pulse(0 {kick_charge/(kick_edge+kick_flat)} {kick_start+kick_spacing} {kick_edge} {kick_edge} {kick_flat} {6*kick_spacing} {kicks_per_node/2})
ikick3 0 xdco.n3 pulse(0 {kick_charge/(kick_edge+kick_flat)} {kick_start+2*kick_spacing} {kick_edge} {kick_edge} {kick_flat} {6*kick_spacing} {kicks_per_node/2})
ikick1m xdco.n1 0 pulse(0 {kick_charge/(kick_edge+kick_flat)} {kick_start+3*kick_spacing} {kick_edge} {kick_edge} {kick_flat} {6*kick_spacing} {kicks_per_node/2})
ikick2m xdco.n2 0 pulse(0 {kick_charge/(kick_edge+kick_flat)} {kick_start+4*kick_spacing} {kick_edge} {kick_edge} {kick_flat} {6*kick_spacing} {kicks_per_node/2})
ikick3m xdco.n3 0 pulse(0 {kick_charge/(kick_edge+kick_flat)} {kick_start+5*kick_spacing} {kick_edge} {kick_edge} {kick_flat} {6*kick_spacing} {kicks_per_node/2})
ikick4 0 xdco.n1 pulse(0 {2*kick_charge/(kick_edge+kick_flat)} {double_start} {kick_edge} {kick_edge} {kick_flat} {2*double_spacing} {double_count/2})
ikick4m xdco.n1 0 pulse(0 {2*kick_charge/(kick_edge+kick_flat)} {double_start+double_spacing} {kick_edge} {kick_edge} {kick_flat} {2*double_spacing} {double_count/2})

.tran 1p {stop} 0 {max_step}
.control
run
wrdata wave.txt v(out) v(xdco.n1) v(xdco.n2) v(xdco.n3) v(xdco.vr)
.endc
.end
