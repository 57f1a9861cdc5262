fit_dco DCO with its bias connected, started from a preset rail

* supply, with an optional tone
vsupply vdd 0 sin({vdd*supply_scale} {ripple_peak} {ripple_hz})
ven en_drive 0 {vdd*supply_scale}
ren en_drive en {500*rscale}

* codes held by the logic
vcode_band4 band4_drive 0 {band4*vdd*supply_scale}
vcode_band3 band3_drive 0 {band3*vdd*supply_scale}
vcode_band2 band2_drive 0 {band2*vdd*supply_scale}
vcode_band1 band1_drive 0 {band1*vdd*supply_scale}
vcode_band0 band0_drive 0 {band0*vdd*supply_scale}
vcode_fine9 fine9_drive 0 {fine9*vdd*supply_scale}
vcode_fine8 fine8_drive 0 {fine8*vdd*supply_scale}
vcode_fine7 fine7_drive 0 {fine7*vdd*supply_scale}
vcode_fine6 fine6_drive 0 {fine6*vdd*supply_scale}
vcode_fine5 fine5_drive 0 {fine5*vdd*supply_scale}
vcode_fine4 fine4_drive 0 {fine4*vdd*supply_scale}
vcode_fine3 fine3_drive 0 {fine3*vdd*supply_scale}
vcode_fine2 fine2_drive 0 {fine2*vdd*supply_scale}
vcode_fine1 fine1_drive 0 {fine1*vdd*supply_scale}
vcode_fine0 fine0_drive 0 {fine0*vdd*supply_scale}
vcode_dither dither_drive 0 {dither*vdd*supply_scale}
rcode_band4 band4_drive band4 {500*rscale}
rcode_band3 band3_drive band3 {500*rscale}
rcode_band2 band2_drive band2 {500*rscale}
rcode_band1 band1_drive band1 {500*rscale}
rcode_band0 band0_drive band0 {500*rscale}
rcode_fine9 fine9_drive fine9 {500*rscale}
rcode_fine8 fine8_drive fine8 {500*rscale}
rcode_fine7 fine7_drive fine7 {500*rscale}
rcode_fine6 fine6_drive fine6 {500*rscale}
rcode_fine5 fine5_drive fine5 {500*rscale}
rcode_fine4 fine4_drive fine4 {500*rscale}
rcode_fine3 fine3_drive fine3 {500*rscale}
rcode_fine2 fine2_drive fine2 {500*rscale}
rcode_fine1 fine1_drive fine1 {500*rscale}
rcode_fine0 fine0_drive fine0 {500*rscale}
rcode_dither dither_drive dither {500*rscale}

xbias vdd 0 en vbp bias
xdco vdd 0 vbp band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ dither out dco

* prescaler clock input, on its own supply
vload load_supply 0 {vdd*supply_scale}
Nload1 load out 0 0 nmos_lvt l=20n nfin=3
Nload2 load out load_supply load_supply pmos_lvt l=20n nfin=3
cload load 0 {0.15f*wscale}

.tran 1p {stop} 0 {max_step}
.control
save all @n.xdco.nhead[ids] @n.xdco.nhead[vth]
run
wrdata wave.txt v(out) v(xdco.vr) v(vbp) i(vsupply) @n.xdco.nhead[ids] @n.xdco.nhead[vth]
.endc
.end
