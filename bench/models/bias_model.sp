* behavioural bias for the behavioural dco, which ignores vbp
.subckt bias vdd vss en vbp
rbias vbp vss {1k*rscale}
.ends bias
