dco bench point, ring and bias with the codes on their pins
* the bench script adds the corner header, cells, parameters and presets below the title

* supply, rippled only at the ac pushing point
vsupply vdd 0 sin({vdd} {ripple_peak} {ripple_hz})
ven en_drive 0 {vdd}
ren en_drive en {500*rscale}

* code pins
vcode_band4 band4_drive 0 {level_band4*vdd}
rcode_band4 band4_drive band4 {500*rscale}
vcode_band3 band3_drive 0 {level_band3*vdd}
rcode_band3 band3_drive band3 {500*rscale}
vcode_band2 band2_drive 0 {level_band2*vdd}
rcode_band2 band2_drive band2 {500*rscale}
vcode_band1 band1_drive 0 {level_band1*vdd}
rcode_band1 band1_drive band1 {500*rscale}
vcode_band0 band0_drive 0 {level_band0*vdd}
rcode_band0 band0_drive band0 {500*rscale}
vcode_fine9 fine9_drive 0 {level_fine9*vdd}
rcode_fine9 fine9_drive fine9 {500*rscale}
vcode_fine8 fine8_drive 0 {level_fine8*vdd}
rcode_fine8 fine8_drive fine8 {500*rscale}
vcode_fine7 fine7_drive 0 {level_fine7*vdd}
rcode_fine7 fine7_drive fine7 {500*rscale}
vcode_fine6 fine6_drive 0 {level_fine6*vdd}
rcode_fine6 fine6_drive fine6 {500*rscale}
vcode_fine5 fine5_drive 0 {level_fine5*vdd}
rcode_fine5 fine5_drive fine5 {500*rscale}
vcode_fine4 fine4_drive 0 {level_fine4*vdd}
rcode_fine4 fine4_drive fine4 {500*rscale}
vcode_fine3 fine3_drive 0 {level_fine3*vdd}
rcode_fine3 fine3_drive fine3 {500*rscale}
vcode_fine2 fine2_drive 0 {level_fine2*vdd}
rcode_fine2 fine2_drive fine2 {500*rscale}
vcode_fine1 fine1_drive 0 {level_fine1*vdd}
rcode_fine1 fine1_drive fine1 {500*rscale}
vcode_fine0 fine0_drive 0 {level_fine0*vdd}
rcode_fine0 fine0_drive fine0 {500*rscale}
vcode_dither dither_drive 0 {level_dither*vdd}
rcode_dither dither_drive dither {500*rscale}

xbias vdd 0 en vbp bias
xdco vdd 0 vbp band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dither out dco

* prescaler clock input, on its own supply
vload load_supply 0 {vdd}
nload_n load out 0 0 nmos_lvt l=20n nfin=3
nload_p load out load_supply load_supply pmos_lvt l=20n nfin=3
cload load 0 {0.15f*wscale}

.tran 1p {stop} 0 {step}
.control
save all @n.xdco.nhead[ids] @n.xdco.nhead[vth]
run
wrdata wave.txt v(out) v(xdco.vr) v(vbp) i(vsupply) @n.xdco.nhead[ids] @n.xdco.nhead[vth]
.endc
.end
