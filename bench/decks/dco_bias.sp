dco bench, bias alone from the unpowered state
* the bench script adds the corner header and cells below the title
vsupply vdd 0 pwl(0 0 10n {vdd})
ven en_drive 0 pwl(0 0 20n 0 20.015n {vdd})
ren en_drive en {500*rscale}
xbias vdd 0 en vbp bias

.tran 10p 250n
.control
run
meas tran vbp_final find v(vbp) at=249n
meas tran enb_final find v(xbias.enb) at=249n
meas tran vs_final find v(xbias.vs) at=249n
meas tran vy_final find v(xbias.vy) at=249n
meas tran vb_final find v(xbias.vb) at=249n
meas tran va_final find v(xbias.va) at=249n
meas tran vdeg_final find v(xbias.vdeg) at=249n
meas tran vo_final find v(xbias.vo) at=249n
meas tran vt_final find v(xbias.vt) at=249n
meas tran vz_final find v(xbias.vz) at=249n
meas tran vk_final find v(xbias.vk) at=249n
meas tran vu_final find v(xbias.vu) at=249n
meas tran vj_final find v(xbias.vj) at=249n
.endc
.end
