fit_bias_held bias alone on a steady supply, started from a preset operating point

vsupply vdd 0 {vdd*supply_scale}
ven en_drive 0 {vdd*supply_scale}
ren en_drive en {500*rscale}

xbias vdd 0 en vbp bias

.tran 10p {stop}
.control
run
wrdata wave.txt v(vbp) i(vsupply)
wrdata nodes.txt all
.endc
.end
