dart-spine dco header current noise with the bias connected

vstim stim 0 0 ac 1
rstim stim 0 1k
vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en {500*rscale}
xbias vdd 0 en vbp bias

* header copy on the bias, drain held at the running rail
nhead hd vbp vdd vdd pmos_lvt l={head_l} nfin={head_nfin}
vhead hd 0 {v_rail}
hbias obias 0 vhead 1

* the same header with its gate held at vbp, which leaves its own noise alone
vgate gate 0 {v_gate}
nalone ha gate vdd vdd pmos_lvt l={head_l} nfin={head_nfin}
valone ha 0 {v_rail}
halone oalone 0 valone 1

.control
op
print v(vbp) i(vhead) i(valone)
noise v(obias) vstim dec 10 1e3 1e9
setplot noise1
wrdata head_bias.txt onoise_spectrum
noise v(oalone) vstim dec 10 1e3 1e9
setplot noise3
wrdata head_alone.txt onoise_spectrum
.endc
.end
