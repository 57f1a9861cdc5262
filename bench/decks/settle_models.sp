settle_models behavioural DCO and dividers against their fits
* the bench script adds the corner header, the behavioural models, .param values and presets
.func bit(value, index) {floor(value/pow(2, index)) - 2*floor(value/pow(2, index + 1))}

vsupply vdd 0 {vdd}

* codes: the held code until hold, then fine 0 to 63 with dither low and again with dither high, a window each
bstep step 0 v = 'time < hold ? -1 : floor((time - hold)/window)'
bcode code 0 v = 'v(step) < 0 ? held_fine : v(step) - 64*floor(v(step)/64)'
bdither dither 0 v = 'vdd*(v(step) < 0 ? held_dither : floor(v(step)/64))'
bfine9 fine9 0 v = 'vdd*u(floor(v(code)/8) - 6.5)'
bfine8 fine8 0 v = 'vdd*u(floor(v(code)/8) - 5.5)'
bfine7 fine7 0 v = 'vdd*u(floor(v(code)/8) - 4.5)'
bfine6 fine6 0 v = 'vdd*u(floor(v(code)/8) - 3.5)'
bfine5 fine5 0 v = 'vdd*u(floor(v(code)/8) - 2.5)'
bfine4 fine4 0 v = 'vdd*u(floor(v(code)/8) - 1.5)'
bfine3 fine3 0 v = 'vdd*u(floor(v(code)/8) - 0.5)'
bfine2 fine2 0 v = 'vdd*bit(v(code), 2)'
bfine1 fine1 0 v = 'vdd*bit(v(code), 1)'
bfine0 fine0 0 v = 'vdd*bit(v(code), 0)'
rband band 0 1k
rselect select 0 1k

xbias vdd 0 vdd vbp bias
xdco vdd 0 vbp band band band band band fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dither
+ dco_out dco
xprescaler vdd 0 dco_out 0 div4 div4_b prescaler
xcounter vdd 0 div4 select select div div_b counter

.option method=gear
.tran 1p {stop} 0 {maximum_step}
.control
run
wrdata wave.txt v(dco_out) v(div4) v(div) v(div_b) v(code) v(dither)
.endc
.end
