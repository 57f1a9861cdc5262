.subckt wire vss a b
* one 50 um pi section, 2 ohm/um and 0.2 fF/um
Rwire a b {100*rscale}
Ca a vss {5f*cscale*wscale}
Cb b vss {5f*cscale*wscale}
.ends wire
