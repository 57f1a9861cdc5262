dart-spine loop logic co-simulation smoke test

* run from the repository root after make cosim

* clocks, reset and detector decision
vref ref 0 pulse(0 0.7 0 20p 20p 1.98n 4n)
vdiv4 div4 0 pulse(0 0.7 0.1n 20p 20p 0.38n 0.8n)
vrst rst 0 pwl(0 0 10n 0 10.02n 0.7)
* early changes after the reference falling edge, as the retimed detector output does
vearly early 0 pulse(0 0.7 2n 20p 20p 3.98n 8n)

aclocks [ref div4 rst early] [dref ddiv4 drst dearly] input_bridge
.model input_bridge adc_bridge(in_low=0.35 in_high=0.35 rise_delay=2p fall_delay=2p)

* register ties
apullup hi tie_high
apulldown lo tie_low
.model tie_high d_pullup(load=1f)
.model tie_low d_pulldown(load=1f)

* din bits 30 to 0, then din_cfg bits 26 to 0, then din_gain bits 19 to 0
alogic [
* n_sel 1 (N = 20)
+ lo hi
* gear-5 Kp select 0 (1/16 u)
+ lo
* starting gear 3
+ lo hi hi
* preset fine 30.5 u (31232)
+ lo hi hi hi hi lo hi lo lo lo lo lo lo lo lo lo
* preset band 16
+ hi lo lo lo lo
+ dearly drst ddiv4 dref
* lock threshold 4
+ lo lo lo lo hi lo lo
* lock window 16
+ lo lo hi lo lo lo lo
* shift threshold 4
+ lo lo hi lo lo
* minimum cycles per gear 8
+ lo lo lo lo hi lo lo lo
* integral gain codes of gears 5 to 1: 1, 3, 5, 9, 11
+ lo lo lo hi lo lo hi hi lo hi lo hi hi lo lo hi hi lo hi hi ]
* dout is listed from bit 21 down to bit 0
+ [ dnsel1 dnsel0 dgear2 dgear1 dgear0 dlock ddither
+ dfine9 dfine8 dfine7 dfine6 dfine5 dfine4 dfine3 dfine2 dfine1 dfine0
+ dband4 dband3 dband2 dband1 dband0 ] logic
.model logic d_cosim(simulation="build/cosim/pll_logic_cosim.so" delay=5p)

aoutputs [dnsel1 dnsel0 dgear2 dgear1 dgear0 dlock ddither
+ dfine9 dfine8 dfine7 dfine6 dfine5 dfine4 dfine3 dfine2 dfine1 dfine0
+ dband4 dband3 dband2 dband1 dband0]
+ [nsel1 nsel0 gear2 gear1 gear0 lock dither
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ band4 band3 band2 band1 band0] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high=0.7 input_load=1f t_rise=5p t_fall=5p)

* codes as numbers for the measurements
bfine fine_units 0 v=(8*(v(fine9)+v(fine8)+v(fine7)+v(fine6)+v(fine5)+v(fine4)+v(fine3))
+ +4*v(fine2)+2*v(fine1)+v(fine0))/0.7
bgear gear 0 v=(4*v(gear2)+2*v(gear1)+v(gear0))/0.7
bband band 0 v=(16*v(band4)+8*v(band3)+4*v(band2)+2*v(band1)+v(band0))/0.7

.tran 5p 100n

* preset codes during reset, then the loop climbs from gear 3 to gear 5
.meas tran band_reset find v(band) at=9n
.meas tran fine_reset find v(fine_units) at=9n
.meas tran dither_reset max v(dither) from=1n to=9n
.meas tran gear_start find v(gear) at=22n
.meas tran fine_gear3_min min v(fine_units) from=24n to=56n
.meas tran fine_gear3_max max v(fine_units) from=24n to=56n
.meas tran gear_end find v(gear) at=99n
.meas tran fine_end find v(fine_units) at=99n
.meas tran dither_duty avg par('v(dither)/0.7') from=20n to=100n
.meas tran lock_end find v(lock) at=99n
.meas tran nsel_end find v(nsel0) at=99n

.end
