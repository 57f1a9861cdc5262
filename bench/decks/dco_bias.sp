dco bench, bias alone from the unpowered state
* the bench script adds the corner header and cells below the title
vsupply vdd 0 pwl(0 0 10n {vdd})
ven en_drive 0 pwl(0 0 20n 0 20.015n {vdd})
ren en_drive en {500*rscale}
xbias vdd 0 en vbp bias

* the bypass opens up to 235 ns after en (ss), so the bias is read well after that
.tran 10p 400n
.control
run
meas tran vbp_final find v(vbp) at=399n
meas tran enb_final find v(xbias.enb) at=399n
meas tran vs_final find v(xbias.vs) at=399n
meas tran vy_final find v(xbias.vy) at=399n
meas tran vb_final find v(xbias.vb) at=399n
meas tran va_final find v(xbias.va) at=399n
meas tran vdeg_final find v(xbias.vdeg) at=399n
meas tran vo_final find v(xbias.vo) at=399n
meas tran vt_final find v(xbias.vt) at=399n
meas tran vz_final find v(xbias.vz) at=399n
meas tran vk_final find v(xbias.vk) at=399n
meas tran vu_final find v(xbias.vu) at=399n
meas tran vj_final find v(xbias.vj) at=399n
meas tran vbr_final find v(xbias.vbr) at=399n
meas tran vg1_final find v(xbias.vg1) at=399n
meas tran vg2_final find v(xbias.vg2) at=399n
meas tran ed_final find v(xbias.ed) at=399n
meas tran ed1_final find v(xbias.ed1) at=399n
meas tran ed2_final find v(xbias.ed2) at=399n
meas tran byp_final find v(xbias.byp) at=399n
meas tran bypb_final find v(xbias.bypb) at=399n
meas tran help_final find v(xbias.help) at=399n
meas tran helpb_final find v(xbias.helpb) at=399n
.endc
.end
