fit_bias bias alone from the unpowered state, enable after the supply ramp

vsupply vdd 0 pwl(0 0 {ramp} {vdd*supply_scale})
ven en_drive 0 pwl(0 0 {enable} 0 {enable+15p} {vdd*supply_scale})
ren en_drive en {500*rscale}

xbias vdd 0 en vbp bias

.tran 10p {stop}
.control
run
wrdata wave.txt v(vbp) i(vsupply)
wrdata nodes.txt all
.endc
.end
