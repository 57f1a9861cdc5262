dart-spine loop core co-simulation smoke test, started in ACQUIRE from the start register

* run from the repository root after make cosim-core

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

* each input vector from its top bit down: din, din_start, din_gain, din_gear, din_lock, din_override
alogic [
* din: band step 21 units, 48 RESET cycles
+ lo lo lo hi lo hi lo hi
+ lo lo hi hi lo lo lo lo
* din: search restart 0, restart 0, deskew 0, auto-relock 1, n_sel 1 (N = 20)
+ lo lo lo hi lo hi
+ dearly drst ddiv4 dref
* din_start: word 30.5 u (31232), band 16, gear 3, state ACQUIRE
+ lo hi hi hi hi lo hi lo lo lo lo lo lo lo lo lo
+ hi lo lo lo lo
+ lo hi hi
+ lo hi lo
* din_gain: integral gain codes of gears 5 to 1: 2, 4, 4, 9, 11
+ lo lo hi lo lo hi lo lo lo hi lo lo hi lo lo hi hi lo hi hi
* din_gear: ACQUIRE limit 450, gear-5 step 1/16 u, shift threshold 4, 8 cycles a gear
+ lo lo lo lo lo lo lo hi hi hi lo lo lo lo hi lo
+ lo
+ lo lo hi lo lo
+ lo lo lo lo hi lo lo lo
* din_lock: loss threshold 32, lock threshold 4, lock window 16
+ lo hi lo lo lo lo lo
+ lo lo lo lo hi lo lo
+ lo lo hi lo lo lo lo
* din_override: overrides off, word 32.0 u, band 16
+ hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo
+ hi lo lo lo lo
+ lo ]
* dout from bit 27 down to bit 0, then dout_count from bit 29 down to bit 0
+ [ ddeskew dstate2 dstate1 dstate0 dbias dcalfail dnsel1 dnsel0 dgear2 dgear1 dgear0 dlock ddither
+ dfine9 dfine8 dfine7 dfine6 dfine5 dfine4 dfine3 dfine2 dfine1 dfine0
+ dband4 dband3 dband2 dband1 dband0
+ dint5 dint4 dint3 dint2 dint1 dint0
+ dmon11 dmon10 dmon9 dmon8 dmon7 dmon6 dmon5 dmon4 dmon3 dmon2 dmon1 dmon0
+ dsrc11 dsrc10 dsrc9 dsrc8 dsrc7 dsrc6 dsrc5 dsrc4 dsrc3 dsrc2 dsrc1 dsrc0 ] logic
.model logic d_cosim(simulation="build/cosim/pll_core_cosim.so" delay=5p)

aoutputs [dstate2 dstate1 dstate0 dbias dgear2 dgear1 dgear0 dlock ddither
+ dfine9 dfine8 dfine7 dfine6 dfine5 dfine4 dfine3 dfine2 dfine1 dfine0
+ dband4 dband3 dband2 dband1 dband0]
+ [state2 state1 state0 bias gear2 gear1 gear0 lock dither
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ band4 band3 band2 band1 band0] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high=0.7 input_load=1f t_rise=5p t_fall=5p)

* codes as numbers for the measurements
bfine fine_units 0 v=(8*(v(fine9)+v(fine8)+v(fine7)+v(fine6)+v(fine5)+v(fine4)+v(fine3))
+ +4*v(fine2)+2*v(fine1)+v(fine0))/0.7
bgear gear 0 v=(4*v(gear2)+2*v(gear1)+v(gear0))/0.7
bband band 0 v=(16*v(band4)+8*v(band3)+4*v(band2)+2*v(band1)+v(band0))/0.7
bstate state 0 v=(4*v(state2)+2*v(state1)+v(state0))/0.7

.tran 5p 200n

* start codes during reset, then the loop climbs from gear 3 to gear 5, TRACK and lock
.meas tran band_reset find v(band) at=9n
.meas tran fine_reset find v(fine_units) at=9n
.meas tran state_reset find v(state) at=9n
.meas tran state_start find v(state) at=22n
.meas tran gear_start find v(gear) at=22n
.meas tran fine_start find v(fine_units) at=22n
.meas tran fine_gear3_min min v(fine_units) from=24n to=56n
.meas tran fine_gear3_max max v(fine_units) from=24n to=56n
.meas tran gear5_time when v(gear)=4.5 rise=1
.meas tran track_time when v(state)=2.5 rise=1
.meas tran lock_time when v(lock)=0.35 rise=1
.meas tran gear_end find v(gear) at=199n
.meas tran state_end find v(state) at=199n
.meas tran band_end find v(band) at=199n
.meas tran fine_end find v(fine_units) at=199n
.meas tran lock_end find v(lock) at=199n
.meas tran bias_end find v(bias) at=199n

.end
