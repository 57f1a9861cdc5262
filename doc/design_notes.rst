Design notes
============

Each note records a failure met while building the design: what failed, why, and the fix. Figures name the run that gave them and whether they come from transistors, behavioural models or logic simulation.

Measurements
------------

Cycle slips counted on locked loops
   The first phase measurement counted a slip wherever the number of divider rising edges between two reference rising edges was not one. A locked loop whose error changes sign (for example +6 ps then -4 ps) puts a divider edge into the previous interval, so every sign change read as a slip. Divider edges are now counted in a window from the midpoint before each reference edge to the midpoint after it. A unit test holds the locked case, and a removed or added divider edge still counts exactly one slip.

Repeated time points in ngspice tables
   ngspice writes a time point twice at breakpoints, and ``wrdata`` with its default 8 digits also merges steps that are a few femtoseconds apart. The table reader refused the file because time did not increase. Every point now sets ``numdgt=12``, and the reader keeps the later of two rows with the same time and still refuses time that goes back.

Zero edges is an answer
   ``measure edges`` fails when it finds no crossing, which is right for a frequency but wrong for checking that the lock flag never falls. ``measure count`` was added for that use and returns zero.

Loop logic
----------

Decision-to-DCO latency over budget
   With a two-flop synchroniser on the div4_clk rising edge, the tuning word took 2 to 3 div4_clk cycles to reach the fine code, so the time from a detector decision to the DCO change was 1.50, 1.60 and 1.75 reference cycles at div4_clk of 1.5, 1.25 and 1.0 GHz (Verilator unit test). The budget is 1.5. In lock a div4_clk rising edge lies on the reference edge, so the worst case is the normal case. The toggle is now taken on the div4_clk falling edge and used on the next rising edge, which gives the flop half a div4_clk period to resolve. The worst latency fell to 1.25, 1.30 and 1.37 reference cycles.

Lock flag lost on every excursion
   The flag was evaluated every cycle, so it fell whenever the decision sum of the window passed the threshold, which the gear-5 limit cycle does now and then. The architecture holds lock through such excursions and drops it only when the fine code sits at an end for 64 cycles or the frequency monitor fails. The flag now holds, and drops after 64 cycles at a fine end. The frequency monitor is not built yet.

Input bits above 31 lost in d_cosim
   With one 58-bit input vector the register fields above bit 31 read wrong (n_sel read 3, the minimum count 248), because the ngspice shim sets an input bit with a 32-bit shift. The inputs are split into vectors of at most 32 bits, and ``make cosim`` compares the generated port list with the wrapper's bit map.

vlnggen build quirks
   With .sv sources vlnggen names its library ``.so``, it swallows ``--top-module``, and ngspice exits 0 when the build fails. The make rule renames the library, keeps the wrapper as the only top module and checks that the library exists.

Loop bench
----------

Reference phase preset
   The first loop bench found the divider phase in a run held in reset and placed the reference 25 ps ahead of it. The loop then started 155 ps off, because the logic loads its preset codes on reference edges, so a reference with another phase started the DCO at a different time. The reference now begins with one pulse at 10 ps that loads the presets in both runs. The probe run has no later reference edge, so its divider phase equals that of the real run until the first decision.

Gear table too slow for a 60-cycle run
   With the architecture's starting table (Ki of 1/32, 1/128 and 1/512 u in gears 3 to 5) the loop with behavioural DCO, dividers and detector reached gear 5 but did not raise the lock flag within 60 cycles. The 25 ps starting error makes four decisions of one sign in gear 3 and moves the integral by about 0.1 u. The mean of the last 8 values carries most of that into gears 4 and 5, and gear 5 needs about 50 cycles at 1/512 u to remove it. Lock needs the residual below a quarter of the gear-5 proportional step. The integral gains were made registers (the architecture lists the gear table among the registers and leaves the final numbers to the model), and 48 combinations of gains, minimum counts and gear-5 step were run on the behavioural loop. The bench uses Ki of 1/64, 1/64 and 1/256 u in gears 3 to 5, a minimum of 10 cycles a gear and a gear-5 step of 1/8 u. Lock then rose at cycle 37 of 60 (behavioural models at tt). The product table is still to be fitted in the model.

Fine preset off in the loop
   The first transistor loop at tt started from the fine code that the DCO bench interpolated for 5.0 GHz (band 19, fine 26.98). In the loop the DCO ran 0.14% slow (4.9929 GHz), about 0.9 fine units, because it drives the real prescaler instead of the bench's inverter load and the fine code is interpolated linearly in period across the band. Gear 3 then slewed the phase at 2 ps a cycle one way and 9 ps the other, and the decisions never centred, so the gears never shifted in 38 cycles. The loop bench now runs the loop deck with the logic held (no reference edges after the start pulse), measures the DCO there and corrects the fine preset by the bench's measured fine step. The second probe found 4.99975 GHz (tt), 5.99957 GHz (ss) and 4.00006 GHz (ff).

Time step too small at a bridge output
   The first full transistor loop at tt stopped at 170 ns with "timestep too small" at the output of the bridge that carries the logic's codes. The loop deck now integrates with the gear method, gives every bridge output a wire capacitance of 0.15 fF and 10 ps edges. The next run at tt completed all 60 cycles.

No operating point at ff
   At ff the operating point of the whole loop deck did not converge (singular matrix at switched-off bank capacitors, then gmin and source stepping failed), even with every DCO net and the detector latch given its logic level as a first guess. When the first probe fails for that reason, every run of that corner starts from the presets alone (uic), with the bias, rail, ring and bank nets set by .ic and the dividers starting from zero, which they leave by themselves.

Loops at ss and ff not locked (open)
   At ss (N = 24) the loop had no slip and a worst error of 3.5 ps over the last 20 cycles, with a mean of +1.04 ps, but its gear 5 drifted slowly and the lock flag rose only at cycle 54, where the bench needs it by cycle 40. At ff (N = 16) the loop stayed in gear 4, and ngspice stopped at 208 ns with a time step too small at the supply source. Neither is fixed yet. Both runs were made by hand with ``python3 bench/run.py loop --corner ss`` and ``--corner ff`` on transistors.

Loop bench over its CPU budget
   The transistor loop bench at tt took 37.8 CPU-minutes: 2 for the DCO preset, 9 for the two 16 ns probes and 26.5 for the 240 ns loop run. The plan allows 30 minutes a corner. The loop run alone stays within it; the probes are the cost of starting with an exact phase error and a corrected preset.

Blocks
------

Detector aperture offset
   With identical input buffers the detector flipped with div 5.5 ps after ref at tt (7.5 ps at ss, 4.5 ps at ff), because the sense amplifier samples about 5 ps after its clock crosses mid-rail. The div and div_b buffers use twice-minimum length with a 6-fin second stage, so div lags by that delay at every corner. Dummy gate loads with source tied to drain gave too little delay and singular-matrix warnings, and a weaker second stage made div faster, not slower.

Detector stuck half-way
   With div within about 7 ps of ref the sense amplifier could stop with its outputs at 0.31 and 0.64 V, because the falling input cut off the winning side before the latch regenerated. An always-on 1-fin device bridges the two sides.

Detector hysteresis
   The latch loaded the sense amplifier's outputs differently depending on its state, which gave about 0.6 ps of hysteresis. The outputs now drive the foot of each latch stack, which leaves about 0.15 ps.

Detector resolve time
   The latch's 1-fin set device gave a resolve time of 55 ps at ss, over the 50 ps budget. A 4-fin set device with a 1-fin hold, a tail of 8 fins and an input pair of 6 fins give 42.4 ps at ss.

Time step too small in divider benches
   ngspice stopped with "timestep too small" at the clock input node with a maximum step of 2.5 ps or more, with ``.ic`` but no ``uic`` at ff, and at ff even with a 1 ps step from some counter states. The default charge tolerance of 1e-14 C is larger than any node charge in these blocks. The divider benches set ``chgtol=1e-18``, a 1 ps maximum step, ``uic`` and a 1 fF wire capacitor at the clock input, at about 25% more CPU. The loop deck does not take ``chgtol=1e-18``: there it more than doubled the CPU time (428 s against 188 s for 25 ns, tt), and its one time-step failure came from the bias enable pin tied straight to a voltage source, which now has a source resistance.

Counter lock-up starts written in the wrong polarity
   The counter bench wrote its lock-up start states as flop states but applied them to the flop outputs, which are inverted, so it tested ordinary states. The starts were corrected before the final runs, which show escape from the 010 and 101 lock-up states at every corner.

Prescaler bench too slow with the real counter as load
   With the counter instance as the load of q the prescaler bench took 1196 s of CPU at tt for 105 runs. An inverter of the counter's clock-input size and 54 runs take 223 to 415 s.

Pushing through the bank capacitors
   The first DCO used pmos capacitors whose channels were switched from vdd, so the load depended on the supply: pushing was 0.57 %/% at band 0 with an ideal rail. Every bank element is now an nmos capacitor with its channel at vss and a pmos capacitor with its channel at the virtual rail. With that change the frequency did not move at ±1% of supply with the ideal rail.

Bank capacitors dominated by overlap
   Bank capacitors at twice-minimum length switched only about 2:1 between on and off, because the overlap capacitance stays, and the range was 1.65:1. The elements use l=80n and the ring runs on a rail near 0.46 V, which gives 2.93:1 at tt (3.04 to 8.89 GHz).

Fine bank too weak at the top band
   The fine bank on one ring node with small drivers gave 5.7% of range at the top band instead of about 20%, because the element's switched node followed the ring. The drivers are now scaled with the element's weight.

Reference current not defined
   A triode resistor gated from the diode node of the reference gave no defined current, because the square law cancels out of the loop. The triode device is gated from the stacked diode node instead.

Bias stuck low at start-up
   An amplifier load biased from vbp starved at low current and held the bias in its low state. The amplifier tail is now switched by en.

Bias pushing from a replica near triode
   A replica header close to triode gave about 1 %/% of current pushing. The amplifier now equalises the replica drain with the stacked diode node, and the reference device was resized. At tt the header current moves 0.037 %/%.

Bias loop ringing at ff
   The replica loop showed a 60 ns limit cycle at ff, with 5 to 13 degrees of phase margin. A compensation capacitor with a zero resistor and a smaller vbp decoupling capacitor (0.5 pF) give 52 degrees at ff and more elsewhere (AC loop-break on the bias alone).

Start-up runs aborted
   Bias start-up runs with 50 to 100 ps steps aborted in a way that looked like a stuck start-up. The bias bench uses 10 ps for the bias alone and 2 ps with the DCO.

DCO bench over its CPU budget
   The first rail-preset scheme needed 391 runs (36 CPU-minutes at tt). Anchors at fine 0, 31 and 63, interpolated rail presets, a measured drift slope and a 30 ns rail-finder run bring it to 279 runs and 27.7 CPU-minutes at tt, 19.4 at ss and 38.3 at ff, still over the plan's 25 minutes at tt and ff. A start without an operating point was tried and dropped, because it moved vbp by 40 mV at t = 0.
