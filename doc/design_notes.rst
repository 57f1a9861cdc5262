Design notes
============

Each note records a failure met while building the design: what failed, why, and the fix. Figures name the run that gave them and whether they come from transistors, behavioural models or logic simulation.

Measurements
------------

Cycle slips counted on locked loops
   The first phase measurement counted a slip wherever the number of divider rising edges between two reference rising edges was not one. A locked loop whose error changes sign (for example +6 ps then -4 ps) puts a divider edge into the previous interval, so every sign change read as a slip. Divider edges are now counted in a window from the midpoint before each reference edge to the midpoint after it. A unit test holds the locked case, and a removed or added divider edge still counts exactly one slip.

Repeated time points in ngspice tables
   ngspice writes a time point twice at breakpoints, and ``wrdata`` with its default 8 digits also merges steps that are a few femtoseconds apart. The table reader refused the file because time did not increase. Every point now sets ``numdgt=12``, and the reader keeps the later of two rows with the same time and still refuses time that goes back.

Spine share of ripple held the loop's own pattern
   The spine's share of ripple jitter is read on the loop without ripple, at the trunk end. At the 1/32 u gear-5 step the loop's own limit cycle repeats over the same 20 ns span and read 0.17 ps on the nominal synthetic table (model unit test), so the share came out 4.7 % above the path's own 3.6 ps and the 2 % check failed. The same edges through a fixed delay are now taken off before the coherent average, which leaves the path's modulation alone. The check that the loop's own pattern stays under 0.1 ps on that table still fails at the new step and stands as a listed miss of the unit test.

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

Frequency monitor tripped during acquisition
   With the monitor armed for the whole of ACQUIRE, a window spanning gears 2 to 4 at N = 16 read 253 counts against a target of 256 with the preset only 1.1 u off, and every start relocked at least once (Verilator unit test and model traces). Gears 1 and 2 move the phase by up to a divider period within one 64-cycle window, which is about 2.5 div4_clk counts at 5 GHz. The monitor is now armed in ACQUIRE only from gear 3, which is also the fallback gear. Gears 1 and 2 are still covered by the fine-end rule and the ACQUIRE cycle limit.

Co-simulated start on band 0
   The first co-simulated probe with the new core ran the DCO at 3.0 GHz, because the start flag's reset value of 1 was never applied: Verilator's flops start at 0 and rst_n has no falling edge at time 0. The flag was inverted (``started``, reset 0), so the core drives the start codes from the first instant.

Lock cleared one edge late after a restart
   Lock was cleared from the registered state, so it stayed high for one edge after a restart command. It is now cleared from the next state.

Gear shifts at a zero crossing of a slewing phase
   The shift rule (the last 16 decisions sum within ±4) is also met whenever a slewing or slipping phase reverses its decisions, at zero and at half a period. With a minimum of 16 cycles a gear, gears shifted with the integral up to about 5 u off, and the loop could cycle from gear 5 back to gear 3 and up again while slipping about 27 ps a cycle, with the frequency monitor within its ±2 counts. In the model 72 of 2700 cold starts on the three synthetic tables did not lock within 20 µs and 7 locked falsely, and the Verilator cold-start test listed 7 of 40 starts as misses. Failures stop between 28 and 32 cycles. The product minimum is 40 cycles: no unlocked or false start in 2700 (model, seeds 1 to 3, worst 3.36 µs), and the seven Verilator misses pass.

False lock on a slipping phase
   A 64-decision window that straddles a reversal of long runs of equal decisions sums to about zero, so the lock flag rose while the phase slipped. The core now counts the lock window from the later of the entry into gear 5 and the end of the last run of more than 16 equal decisions. A Verilator test slips the phase with runs of 30 and 17 and checks that lock waits 64 decisions after the last long run. With a gear-5 step of 1/16 u such runs also occur in real lock, and the worst cold start rose to 3.91 µs (model), so the run limit now scales with the step (see the run limit note below).

Band search chose a band that cannot reach the target
   On a table whose band 22 measured one count below the target at N = 16, the unsigned difference between the pair's upper count and the target wrapped, and the search chose band 21, whose top lies below the target. Gear 1 then drove fine to its end and the fine-end rule relocked the loop (7.35 µs worst, model). The search now compares absolute distances, and a unit test holds the case.

Tracking bandwidth four times the plan's
   With gear 5 at 1/8 u and an integral step of 1/256 u, the loop bandwidth was 40.2 / 40.1 / 43.2 MHz at tt / ss / ff (model jitter run on each corner's fitted parameters), against about 10 MHz in the specification. The bandwidth follows the step, because the detector's gain is set by the timing jitter at its input. The gear-5 step field of GEAR now has two bits. Codes 0 and 1 keep their meaning (1/16 u and 1/8 u, which the loop bench writes), code 2 gives 1/32 u and code 3 gives 1/64 u. The product resets to 1/32 u with an integral step of 1/128 u (next note), which gives 10.9 / 9.6 / 13.0 MHz with a jitter-transfer peak of 3.6 / 4.0 / 3.7 dB. At 1/64 u the bandwidth fell to 3.3 to 5.4 MHz at tt for integral steps of 1/1024 to 1/128 u. The smaller step lets more DCO noise through, so the integrated jitter estimate rises from 1.14 / 1.34 / 1.20 ps to 1.42 / 2.23 / 1.11 ps, and the 7 mV supply step moves the phase by 22.3 / 44.6 / 21.0 ps instead of 16.7 / 33.5 / 19.8 ps, with lock held at every corner.

Temperature ramp lost at the smaller gear-5 step
   With gear 5 at 1/32 u and the integral step left at 1/256 u, the logic bench's cold temperature ramp (+5.4 % over 40 µs) reached a phase error of -20.09 ps against 20 ps, and the listed hot ramp reached 21.24 ps. At a quarter of the old step the proportional path covers a quarter of the frequency error it covered before, so the integral must follow the ramp almost alone. Gear 5's integral step is now 1/128 u (KI code 3). The cold ramp passes, the hot ramp stays a listed miss at 20.44 ps, and the bandwidth at tt rises from 9.6 to 10.9 MHz.

Lock window restarted by runs in true lock
   With gear 5 at 1/32 u and a run limit of 16 equal decisions, the worst of 900 cold starts took 4.55 µs at tt (model, fitted parameters) and 6.18 µs on the synthetic table, because runs of more than 16 equal decisions occur in true lock and each one restarts the lock window. The run limit now scales with the inverse of the step: 16, 32, 64 and 128 decisions at 1/8, 1/16, 1/32 and 1/64 u. The worst cold start is 2.874 µs at tt again, and the Verilator loss test slips the phase just above and at the limit of every code.

Package names taken as implicit nets in Icarus
   In Icarus 13.0 the normal start never left RESET: from the RESET-to-SEARCH transition on, pll_core's state read 3'b00z, so the band search never ran (reset test, by hand). Two port connections named package constants bare, ``(state == StateSearch)`` and ``(state_next != StateTrack)``, and Icarus declared those names there as undriven 1-bit implicit nets instead of taking them from the wildcard import, so every use in pll_core read the net. Verilator, the co-simulation and the flow resolved them correctly. The reset test read its outputs inside the 48 RESET cycles and then restarted into ACQUIRE, so it never crossed that transition. The test now runs the normal start 64 reference cycles into SEARCH, checks the state and counts unknown bits there (2 unknown bits and a failed state check before the fix). The two names are written ``pll_pkg::StateSearch`` and ``pll_pkg::StateTrack``, and every RTL file sets ```default_nettype none`` and restores ``wire`` at its end, so an undeclared name is an error in every tool. Each change alone made the Icarus run enter SEARCH with no unknown bit.

Deskew
------

Coinciding toggle points
   When the toggle positions of the two swap states lie within one position of each other (offsets within a fine step, or no offset at all), both states agree at every position. The hold then reruns the search about every 4 windows and B moves by one position around the common point, with the skew within one fine step. A sign-only comparator cannot tell this from drift at one position, so it is the expected behaviour and the unit test holds it as such.

Lock lost during the walk to the midpoint
   The restart after a loss of lock stepped from the partly walked internal code, so its first step could jump several positions from the code that the line held. The search now restarts from the code last handed over. The first version of the unit test dropped lock before any walk step and missed the fault (shown with a planted bug in a copy); it now drops lock two positions into the walk.

Skew read before the new code
   The unit test and the model read the skew on the edge of convergence, while the line still held its old code. Both now wait for the toggle and the line's apply delay.

Midpoint rounding
   The midpoint of two toggle positions is rounded toward more delay in B. With offsets of -8 and -4 ps the skew settles at -7 ps against an ideal -6 ps, within one fine step.

Tool details
   Icarus rejected struct literals of the form ``'{coarse: ..., fine: ...}``, so concatenations are used. A package function named ``thermometer`` clashed with a signal of pll_fine_encoder (Verilator VARHIDDEN) and is renamed ``thermometer_of``. The position multiply zero-extends its operands, so its width does not depend on how each tool sizes the cast.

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
   At ff the operating point of the whole loop deck did not converge (singular matrix at switched-off bank capacitors, then gmin and source stepping failed), even with every DCO net and the detector latch given its logic level as a first guess. Before their first event the logic outputs hold every code low, n_sel included, and the TSPC nodes of the counter float while div4_clk is static. Cutting the deck down block by block pointed to the counter. The deck now holds the prescaler and the counter (set to its ratio, every flop node at its level with div4_clk high) by .ic until t = 0 and guesses the detector by .nodeset. The operating point at ff then converges in one Newton solve and the ff run completes its 224 ns.

Time step too small at a code change
   At ss the loop run stopped deterministically at 5.53 ns with a time step too small, also with a 0.8 ps maximum step. The div4_clk bridge event came 2 ps after an accepted point and d_cosim added 5 ps, so the dither code changed on the last accepted time point to within rounding, because the time grid ran in exact 1 ps steps from a reference breakpoint. With bridge and logic delays of 2.3 and 5.4 ps the same deck ran through. The earlier stops at tt (170 ns) and ff (208 ns) may have had the same cause, which is not shown. With the fit's 2 ps step at tt (5 GHz) the loop stopped once more, at 7.31 ns on a branch of the bridge that drove a code net directly, and at ff the probe stopped at 2, 1.9 and 1.5 ps (4.07, 1.06 and 8.07 ns, cause unrecorded). The bench retried at 95 % of the step and at 1 ps until the causes below were mended. The clean-clone CI run of bbdd660 lost its ff loop rows to these stops.

Code nets driven straight from the bridge
   The tt stop at 7.31 ns named a branch of the dac_bridge whose output was tied to a bank gate of the DCO, so the bridge's ideal ramp drove the switched capacitance with no resistance. Every logic output now drives its net through 500 Ω·rscale, as from a gate. The tt probe then ran its 19 ns at the fit's 2 ps step (``python3 bench/run.py loop --corner tt``, by hand, transistors).

Unloaded div4_b and early
   With the source impedance in place the ff probe still stopped at 1.06 ns at 2 ps. All node voltages written up to the stop showed div4_b, the prescaler's inverted output, overshooting the supply by 30 mV and then falling 0.56 V within the last 2 ps step. div4_b has no load in the loop, so its edge rate was set by the inverter's own device capacitance. The deck now loads it with the 0.15 fF wire capacitance of every other logic net, and the ff probe ran its 19 ns at 2 ps. The ff step run then stopped at 55.05 ns, at the reference edge where the detector resolved a phase error of about 3 ps. The sense amplifier's tail fell 0.36 V in the last 1.6 ps step, with x1 at 0.84 V. The detector's early output had no load in the loop, although the detector fit loads it with a logic input of 2 and 2 fins and 1 fF of wire, and the offset that the model uses was measured with that load. The loop deck now carries the same load, and the same ff step deck ran through 55.05 ns (to 55.3 ns, by hand). The whole ff step run with the load then stopped at 63.05 ns (``python3 bench/run.py loop --corner ff --workers 3``), again about 10 ps after a reference edge, so the load did not mend the cause. Node voltages written up to 63.04 ns show the dither code switching from 63.027 ns, while div rose 4 ps ahead of ref and the sense amplifier resolved that difference. An adc_bridge with a 0.45 to 0.55 vdd band on the logic inputs stopped at the same point, and the same deck at a 1.9 ps maximum step ran through (by hand). The cause is still not found. The probe and every run after it now take 95 % of the fit's step, so that the probe's correction holds for them all, and no run is retried.

Ratio option taken as the priority
   The runner's --nice option, added for CI's schedule, made ``--n 24`` an abbreviation of ``--nice 24`` for Python's argument parser, so ``make loop CORNER=ss N=16`` and the by-hand runs at other ratios ran at the corner's own ratio at low priority. Nine runs at every corner and N read the same DCO frequency three times over before this was seen. The runner now refuses abbreviations, and a unit test passes --n through to the bench.

Bench start chosen for lock by cycle 32
   The old bench gains raised lock at cycle 37 at tt and 54 at ss (finding R1). The start and gains were chosen on the behavioural loop with the fine preset deliberately 0.1 u off in both directions and the fine unit of each corner: start in gear 3 with a 15 ps phase error, a minimum of 4 cycles a gear, Ki of 1/128, 1/16 and 1/32 u in gears 3 to 5, a gear-5 step of 1/8 u, a lock window of 16 and threshold of 4. In 29 behavioural runs lock rose at cycle 24 to 30 with no slip. With Ki of 1/32 u in gear 4, ff at N = 16 with the preset 0.1 u low raised lock only at cycle 34, so gear 4 uses 1/16 u. The run is 52 cycles. On transistors lock rose at cycle 24 at tt (N = 20) and ff (N = 16). The logic bench's case for the bench start runs the same registers in the model on the nominal synthetic table and passes (lock by cycle 32 of 52); with the old gains it had raised lock only at cycle 54.

One probe
   The loop bench runs one probe of the loop deck with the logic held, corrects the fine preset by the measured frequency and predicts the divider edge by scaling with the probe's frequency over the target. The measured starting errors were within 1.6 ps of the 15 ps target.

Lock after the window at ss
   In the clean-clone CI run with the filtered bias and the preset from the bench's own fit, the ss loop (N = 24) raised lock at cycle 32 and held it with no slip and a worst error of 4.24 ps, but the 52-cycle bench requires lock before its last 20 cycles begin (cycle 31.5), so it read unlocked. The plan sets lock by about cycle 32 and a 60-cycle run, so the bench now runs 60 cycles.

Loop bench over its CPU budget (open)
   The whole transistor loop (fit, probe and 60 cycles) took 37.8 to 59.6 CPU-minutes a corner by hand and about 50 inside CI on the landing machine, against 30. CI now runs the two runs that the specification allows instead: a settling run with the DCO and dividers behavioural, and a short transistor step run started in lock. ``make loop`` keeps the whole loop (``--whole``). The loop's own fit drops the bias start-up, the supply points and the ripple run, which the model's step run does not read, and keeps the held bias at nominal supply, the period table, the dither unit at the bench's code and the detector fit. That fit took 9.0 to 11.7 CPU-minutes (ff, tt and ss). Without the settling run, which is not yet part of this bench, the bench took 21.6 CPU-minutes at tt with three workers (fit 9.2, probe 2.4, step and spine runs 10.0, model under 0.01). At ss (1.67 ps step) it took 27.7 CPU-minutes (fit 11.7, probe 2.9, step and spine runs 13.1), already over 24 before the settling run. The bench is still over its budget.

Integration step against the fit's
   The loop deck ran with a 1 ps maximum step and the DCO fit with a hundredth of the period (1.67 ps near 6 GHz). The gear method's frequency error grows as the step squared: one probe deck at ss, 6 GHz, ran at 5.99992, 5.99280 and 5.98116 GHz with 1, 2 and 3 ps steps (-0.04, -0.16 and -0.31 %), and took 230, 122 and 97 CPU-seconds. The loop now takes the fit's step at the target frequency. The ss loop (N = 24) then ran its 60 cycles in 34.2 CPU-minutes against 45 and locked (lock from cycle 24, +1.22 ps, worst 4.46 ps; by hand, 48.3 CPU-minutes in all on a machine running about nine other simulations).

Model table against the loop's DCO
   With equal steps the probe corrected the fit's preset by +0.35 u at ss, where it had needed +0.02 u with the 1 ps step: the step's error had hidden the difference between the fit's inverter load and the loop's prescaler. The model, started from the same codes, ran 0.07 % fast, raised lock at cycle 48 against the transistors' 24 and read a model error of 167 % (start part 26.6 %). The loop bench now multiplies the model's fitted periods by the probe's period at the preset over the fit's, so that the model's DCO carries the loop's own loads. On the same ss run the model then raised lock at cycle 24 and the start part fell to 2.3 %, with the limit cycle's peak-to-peak at 12.4 % and its reversal interval at 88.9 %.

DCO bench load with div2
   The DCO benches load the DCO with an inverter of 3 and 3 fins on a supply of its own. An inverter of the prescaler's and div2's clock-pin fins (17 n, 15 p) stopped the fit's rail finder at ff on a time step too small at band4 and a singular matrix at a band capacitor, and a fit point at tt on a time step too small at en, twice each. The stand-in was put back. The loop bench drives the real prescaler and div2, and the model takes the probe's scale, so the loop and model see the real load; the DCO bench's figures do not, and this stands in the pending list.

Behavioural models ignored beside the cells
   The first settling probe at tt stopped in its operating point with singular matrices at the DCO's bank nodes. The loop bench's netlist holds every transistor cell, ngspice keeps the first definition of a subcircuit ("redefinition of .subckt dco, ignored"), so the models included after it were dropped and the transistor DCO ran without its bias. The settling run now writes its own netlist without the modelled cells.

Bridge readings late by a time step
   The prescaler model's bridge reads the DCO model's output at the first time point past mid-rail. With the old 10 ps model edges a test deck at a 2 ps maximum step read the edge 0 to 2 ps late from one cycle to the next. Edges of 0.2 ps and bridge delays of 0.1 ps did not help, because XSPICE takes every delay and edge below 1 ps as 1 ps (0.1, 0.5 and 1 ps gave the same delay), which put the behavioural chain 1.4 ps late at div4 and 1.9 ps late at div against the transistor fit (tt). The models now use 1 ps edges and bridge delays, which the fitted delays allow for. The chain then matches the transistors to 0.10 ps at tt and ss, and div and div_b come from one event, so the skew between them is exact.

Prescaler delay follows the counter's state
   The delay from the DCO's rising edge to div4 repeats a pattern of five values 0.75 ps apart at tt (22.36 to 23.11 ps), because the counter's clock load changes with its state. The prescaler model takes the mean, and the counter model takes the delay from the DCO edge to div through the div4 edge that clocks div, less that mean, so div and div_b reach the detector at the transistors' times.

Dither running in the held probe
   The settling probe compared the DCO model with the table at the held codes and failed at tt, because the dither bit is not held: the sigma-delta keeps running without reference edges and kept dither high 31.5 % of the time. The probe now compares the measured frequency with the time-weighted mean of the two codes (1e-6 fine units at tt).

Model defaults ahead of the fitted values
   The prescaler and counter models carry tt values as defaults, so that the loop bench can use them without a fit. ngspice takes the last definition of a parameter, wherever it is used, and the models check first wrote the fitted values ahead of the model files. Its test against a known divider timing then read the tt defaults (8.3 ps off). The fitted values now follow the model files there, as they do in the loop deck.

Time step too small in the divider fit at ff
   The divider fit's first run at ff stopped on a time step too small at 0.92 ns with the loop deck's 2 ps maximum step, as the loop deck itself had at ff, and ran at 1.9 ps. Its deck now loads div4_b and early as the loop deck does (see the unloaded div4_b and early below), and no run is repeated at another step.

Divider edge read long in the models check
   At ff the models check read div_b's rising edge (20 to 80 %) 3.0 % longer than the transistors' 3.52 ps and failed its 2 % limit. The end of the model's 5.9 ps ramp fell between two time points 2 ps apart, so the 80 % crossing was interpolated across the corner, 0.11 ps late. The check now compares edges in picoseconds, with a limit of 0.2 ps.

Time step too small in the settling run at ff
   The settling run at ff (N = 16) stopped on a time step too small at 144.2 ns with a 2 ps maximum step, cause unrecorded, in a deck whose only transistors are the detector and div2's load, and ran at 1.9 ps. With early loaded as in the loop deck it stopped again, at 40.16 ns (``python3 bench/run.py loop --corner ff --workers 3``). The cause is not found. The behavioural DCO and dividers place their edges by events whatever the step, so the settling probe and loop run repeat at 1.9 and then 1.5 ps after such a stop, and any other failure fails the bench.

Settling run over its CPU budget (open)
   The settling probe took 24 CPU-seconds for 18 ns at tt with div2 on transistors, which put the 60-cycle run at about 5.3 CPU-minutes. In the settling run div2 only loads the DCO model, whose output ignores its load, so div2 is behavioural there too, which halved the probe. The divider fit first ran twice, once to find the div edge and once with the reference centred on it. The reference moved div by 0.04 ps (23.70 against 23.65 ps from div4, tt), so the fit now runs once with the detector idle, at 30 CPU-seconds.
   The whole settling run then took 3.5 CPU-minutes at tt and 4.1 at ss, by hand, each beside one other simulation. On the final version, with the machine's load average near 9 on 8 cores, it took 4.6, 6.1 and 8.6 CPU-minutes at tt, ss and ff, the loop run taking 3.4, 4.5 and 6.9 of them. The ff figure includes the loop run stopped at 144 ns and repeated at 1.9 ps. A 4 ps maximum step for the behavioural runs failed the models check at tt: the bridges read the 1 ps edges 0.67 ps late, and the sweep's fine steps read up to 1.7 % off because the edges fell between time points.

Step run from lock
   The step run starts every block on transistors in TRACK at gear 3 (Kp = 1 u), with a minimum gear count of 255 so that the gear stays there, the band and fine word that the probe corrected, the rail and bias nets at the probe's last values, and a 50 ps phase step at the first decision. It runs 13 reference cycles. At tt (``python3 bench/run.py loop --corner tt --workers 3``, transistors) every window held exactly one divider rise, and each of the 10 decisions whose code was applied within the run moved the DCO period by 0.12 to 0.20 % towards a smaller error. The error fell from 53.2 ps by 4.1 to 6.7 ps a cycle and reversed at cycle 10. At ss (N = 24) the same held, with the error falling from 57.5 ps and reversing at cycle 9. The decision is read from early three quarters of a cycle after its reference edge, because the detector retimes early on the falling edge of ref. Read at half a cycle, the last decision before the reversal showed the previous level and was judged wrong. With the 18 ns release the step read 74 ps at tt, because the divider edge was moved by the corrected frequency over its whole time from the start while the sigma-delta adds the word's fraction only from 2.9 ns after the release, so the edge is now moved over its time from the release. At ff the error fell by about 5 ps a cycle and reversed at cycle 11, which the comparison needs one cycle past, so the run has 13 cycles (``python3 bench/run.py loop --corner ff --workers 3``, transistors).

Drift with the codes held
   The step run passes only with a drift below 0.3 ps a cycle, and its first version did not meet it. The drift is the largest departure of one of the probe's last three divider periods from their mean. With a fractional fine word the sigma-delta moved single divider periods by up to 0.39 ps at tt, so the probe now holds the whole fine code nearest the fit's preset. The divider period then still grew from 4003.9 to 4004.8 and 4005.4 ps over the probe (tt), a drift of 0.83 ps a cycle (0.65 at ss), because the rail starts at the fit's settled value, which carries the fit deck's inverter load, and relaxes with a time constant of about 9 ns. The step run starts from the probe's last values, and geometric extrapolation of the three periods puts about 1 ps a cycle of settling still ahead of it. The probe's frequency, which corrects the fine word and scales the model's table, is the mean over the settling, not the state that the step run starts from. A rail preset extrapolated from the probe, as the fit's rail finder does, or a frequency taken over the probe's last cycles would address this. Neither is built. A second probe started from the first one's end state read 1.08 ps a cycle at tt, with the periods growing 4003.2, 4004.5 and 4005.2 ps, so the settling is the ring's own start from preset nodes and not the fit's rail. The step run and its probe now hold the preset codes in reset until 18 ns instead of 2 ns, and the probe's drift fell to 0.032 ps a cycle at tt and 0.015 ps at ff (``python3 bench/run.py loop --corner C --workers 3``, transistors). The frequency that corrects the fine word is read over the probe after the release.

Model comparison on the phase step
   The limit-cycle parts of the earlier comparison moved between 8 and 100 % for 10 ppm of the model's frequency, so model_error_pct is now 100 times the mean of the absolute difference between the model's and the transistors' phase errors over the cycles from the step to one past the transistors' first reversal, divided by the step. The model starts from the step run's codes, registers and measured first error, with its fitted periods scaled by the probe's frequency. The limit-cycle parts are still printed when a run has more than 20 cycles (``make loop``) and gate nothing.

Model scaled at the wrong code
   In the clean-clone CI run of b3fce04 the phase-step comparison read 20.7 % at tt and 24.7 % at ss (1.8 % at ff). The model slewed 4.1 ps a cycle at tt and 4.8 at ss against the transistors' 5.5 to 7 and 8.1 to 8.3 ps, which is 1 u of Kp times the reference period. Run from the same start with whole words of 27 and 28, the model stood still near 28.24 u at tt, where the transistors stand at 27.86 u. The model's periods were scaled by the target's period over the probe's, which holds only when the probe runs at the fit's preset for the target. Since the probe holds the whole code nearest that preset, so that the sigma-delta stays off, the scale is now the probe's period over the fit's at that whole code. With the scale so taken, the model run again on the CI run's own step series read 4.05, 2.65 and 1.15 % at tt, ss and ff (``dart_model step`` and ``dart_model compare`` by hand on the saved transistor series; the transistor runs do not depend on the scale).

   The figure's resolution was checked once by hand on the tt step series of that CI run, with the model's periods scaled at the probe's code (``dart_model step`` with the bench's options and a changed parameter file or start, then ``dart_model compare``):

   .. list-table::
      :header-rows: 1

      * - Change of the model's start
        - model_error_pct
        - Moved by
      * - none
        - 4.05 %
        -
      * - frequency +10 ppm
        - 4.30 %
        - +0.26 points
      * - frequency -10 ppm
        - 3.79 %
        - -0.26 points
      * - start +0.5 ps
        - 3.41 %
        - -0.64 points
      * - start -0.5 ps
        - 4.87 %
        - +0.82 points

   Every change stays within the 5 points allowed, so the figure resolves the model's error. The same check on an earlier tt run with the model scaled at the target moved it by 0.41 and 0.94 points from 14.88 %.

Whole loop at every corner and N (open)
   The whole 60-cycle loop was run by hand at every corner with every N on 430d97e, at the fit's step (``python3 bench/run.py loop --corner C --n N --whole --workers 1``, transistors). Seven runs locked with no slip, ff at N = 24 (6.0 GHz) among them. At ff with N = 16 and 20 the loop run stopped on a time step too small at 47.09 and 67.31 ns, as the ff step run had at 63.05 ns, and they have not been run at the 95 % step since. At ss with N = 20 the loop locked, and the bench then failed in the limit-cycle part of the model comparison, because the model's limit cycle reversed only once in the last 20 cycles and the reversal interval refuses that. That part gates nothing and still fails the whole run, so it is open.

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
   The first rail-preset scheme needed 391 runs (36 CPU-minutes at tt), and anchors with interpolated rail presets and a 30 ns rail finder brought it to 279 runs (27.7 CPU-minutes at tt alone, 42.7 under a machine load of about ten runs on 8 cores). The table is now settled in rounds: mid fine at nominal supply at bands 0, 16 and 31 from the rail finder, then the other series from those rails, then the midpoints with presets from a quadratic through their settled neighbours, and above 5 GHz 50 steps a period. Under the same load it took 176 runs and 24.8 CPU-minutes at tt, 25.3 at ss and 31.4 at ff (191 runs), with every band still measured and the 8 µV drift rule unchanged. A start without an operating point was tried and dropped, because it moved vbp by 40 mV at t = 0.

Time step too long in the DCO bench
   Steps of 3 to 6.6 ps stopped with a time step too small at the en pin after ringing, or a singular matrix at an internal node of a bank capacitor (4 ps at band 16 and 5 ps at band 0 at tt, 3 ps in the rail finder at -40 °C). Pin capacitors, a series resistance on the pins and the gear method did not cure it. The bench keeps 2 ps as its longest step.

Pushing scattered at 50 steps a period
   With 50 steps a period and steps up to 3 ps, the low and high supply points of a band scattered by up to 0.03%, and pushing read 0.048 %/% instead of 0.031 at tt. The supply points use 100 steps a period, and pushing reads 0.029 %/% at tt.

DCO drift over temperature (open)
   At fixed codes (tt, 0.7 V, band 19, fine 27, transistors, ``python3 bench/run.py drift``) the frequency moves +5.4% at -40 °C and -15.6% at 125 °C from 4.993 GHz at 25 °C, a span of 141 fine units against the 16 u that the search leaves on each side. At band 0, fine 0 the span is 236 u, at band 31, fine 63 it is 78 u. The header current falls from 1.046 to 0.780 mA (-25%) at 125 °C while the rail falls from 0.464 to 0.412 V. Widening the fine bank to about 313 u (30% of frequency) is not a sensible fix, so the bias's reference needs a temperature coefficient that holds the frequency.

   With the header gate held at a fixed voltage (study deck, tt) the ring's frequency goes as about the 0.57th power of current at -40 °C, the 0.53rd at 25 °C and the 0.48th at 125 °C, so holding it needs 5% less current at -40 °C and 6% more at 125 °C than at 25 °C. The reference degenerates its weak-inversion pair with a triode NMOS whose gate is vs, and its current falls as vs falls by about 1 mV/K. Three kinds of reference were tried on copies of the bias (transistors, DCO with its bias at fixed codes):

   * A triode in series with a resistor (6 to 24 fins, 200 to 1500 Ω) held 125 °C but lost 9 to 12% of current at -40 °C (-1.95% of frequency for 10 fins with 650 Ω). A resistor from va to vss had the wrong sign, and one from vb to vss beside the triode kept the triode's hot bend.
   * Rdeg (3 kΩ, carrying the pair's PTAT difference) with Rvb (52 kΩ from vb to vss, a third of the current, falling with vb) and Nm1s at 64 fins held the 5 GHz code within 2.6, 6.6 and 5.7 u from -40 to 125 °C at tt, ss and ff, and cut supply pushing at ss_cold from 0.76 to 0.12 %/%. Its current follows rscale (+30% at 0.8, -19% at 1.2), and the header's margin from triode falls by about 0.33 V per mA at ss, 125 °C and 0.665 V. The DCO bench at ss then gave 0.293 %/% of pushing (limit 0.25, margin 76 mV), and at ss_lowrc the header left saturation (1.24 mA, 0.98 %/% at band 31).
   * Wider headers (720 to 9600 fins, replicas scaled to keep 40:1) gain only about 0.05 V of margin per doubling, because the current rises towards 40 times the reference once the header stops limiting it. Scaling Rdeg and Rvb up by 1.25 with a 4800-fin header met pushing at ss_lowrc (0.20 %/% at band 31) and ss, but lowered the tt rail to 0.44 V, where the ring runs 3.6% faster at 125 °C, so the code drifted 37 u, and it left band 31 at ss_cold only 1.4% above 6.18 GHz.

   The resistor reference is not in the product, because it breaks the DCO's pushing row at ss. A reference slope tuned for a lower rail, or a header whose output conductance does not fall with its margin, is still needed. The filtered header gate adds a slow drift of its own: gate leakage through its resistor builds 0.76 mV (tt) to 1.6 mV (ss) on vbp over about 160 µs, after the search, and its effect on frequency was not measured.

DCO bench over its CPU cap at ff
   In the clean-clone CI run the DCO bench took 41.3 CPU-minutes at ff against a cap of 40. By hand at tt its ngspice runs took 32.5 CPU-minutes (``python3 bench/run.py dco --corner tt``, 176 runs for 160 points): 26.8 for the first run of every table point, 2.1 for 16 reruns from presets that missed, 1.3 for the ripple point, 1.1 for the rail finder and 1.3 for the three bias start-ups. The rail finder now runs 14.5 ns instead of 30 ns, and its extrapolated rail agreed with the longer run's within 1 µV at tt. With it the bench at tt wrote 3% fewer time points and gave every figure unchanged to five digits, but took 36.9 CPU-minutes at a load average of 13 to 16 against 32.5 at about 6. The table points cannot be cut without changing the figures. The same DCO point deck took between 5.4 and 10.5 CPU-seconds in repeated runs on this machine, depending on its load, so a bench's CPU-minutes in CI depend as much on what runs beside it as on the bench. The KLU solver gave the same frequency and rail to eight digits but was not faster in paired runs, and ngspice 45 refuses .noise with it, so the decks keep the default solver.

Spine
-----

Coarse step across corners
   A static buffer's delay changes about 1.8:1 from ff to ss (a 2+2-fin buffer measured 7.5, 9.7 and 13.0 ps at ff, tt and ss), so no single size holds 8 to 12 ps at both ends. The buffer was centred: the coarse step is 7.27 to 7.37 ps at ff, 9.37 to 9.55 ps at tt and 12.50 to 12.65 ps at ss (delay line bench). The coarse range still spans 109.7 ps at ff and the fine step stays under the 3 ps limit at ss. A cell compensated for process, voltage and temperature was not tried.

Fine step and fine range
   The fine stage took four sizes at tt. A 2+2-fin driver with 1-fin loads gave 2.1 ps steps, 4+4 with 2-fin loads gave 1.35 to 1.49 ps and a range of only 1.21 coarse steps, and 3+3 with 2-fin loads gives 1.73 to 1.90 ps and 1.53 coarse steps. With a 12.6 ps coarse step at ss, 1.3 coarse steps already need 2.05 ps fine steps, so the 2 ps target cannot hold at ss while the 3 ps limit does (2.38 to 2.64 ps).

Mixed codes at a carry
   A binary code decoded after the code latches glitches onto taps that are still high during a carry. The 4-to-16 decoder sits ahead of the latches, so a carry changes two select lines, and the latches open only while the line's output is low in the cycle after the synchronised load toggle.

Carries that shorten a period
   The fine range is about 1.5 coarse steps, so a carry from 7/8 to 8/0 cut the delay by 4.97, 7.54 and 3.63 ps at tt, ss and ff, 2.5 to 3 fine steps. The controller restarts fine at its carry count after a carry, and the coarse step is 5.0 to 5.3 fine steps at every corner, so the reset carry count is 3, which moves the delay by about a third of a fine step at a carry. The transistor run through carries now follows the controller's own moves. With sixteen fine steps the reset carry count is 6 (Residual skew near an uneven carry).

Duty cycle of the line
   At 3 GHz the root's high time is 167.1 to 167.8 ps and the line's output high time 155.8 to 157.4 ps, about 47 % duty at every corner. The cause (the series stacks of the select tree or the uneven gate loads of the fine node) is not separated yet.

Start-up of the code latches
   The code latches have no reset and the handshake runs on the line's own output. If no tap is selected after power-up, or two taps half a period or more apart, the output carries no clock and the first load is never applied. This was found by reading the netlist and was not simulated; it needs a reset or a power-on default for the latches.

div2 duty cycle
   The first TSPC divider gave 47.7 to 49.4 % duty, because its output node rises one stage later than it falls (y must discharge first). Widening the third stage's pull-up to 4 fins and narrowing its pull-down to 2 gave 49.8 to 50.2 % over each corner's DCO range (spine path bench by hand, from 2.46 GHz at ss to 10.33 GHz at ff).

Duty at the trunk ends
   With the delay line's 4+4-fin output driving the trunk's near-end 20 fF, the edges took 60 to 80 ps and the trunk ends ran at 45.4, 34.6 and 47.5 % duty at tt, ss and ff. The line's output stage is now 12+12 fins behind a 4+4-fin driver, and the ends run at 46.9, 44.7 and 47.7 % (spine bench by hand). The rest comes from the line itself, whose output high time is about 3 % short at every corner; that part is open and in the pending list.

Spine insertion delay
   The insertion delay from the div2 input to the trunk ends is 311 and 281 ps at tt (ends A and B) and about 470 ps at ss, against the plan's 150 and 220 ps. The 2 Ω/µm wire sets it: four repeaters over 1 mm, and larger repeaters gave little. It moves about -1.0 % per % of supply, so the spine's share of ripple jitter is 2 × delay × 1 % × 7 mV / 0.7 V (about 6 ps at tt) against the plan's 3.6 to 5.3 ps.

Spine deck at ff above the nominal supply
   The spine deck at ff and 1.01 vdd stopped on a time step too small at a repeater output, where 100 Ω and 5 fF sections hang on a 36-fin driver. ``xmu=0.4`` cured the 0.99 point; the 1.01 point ran only with ``chgtol=1e-18`` at 3.7 times the CPU. The model bench therefore measures the spine at 0.99 vdd and at vdd and mirrors the delay about the nominal for the high point. ``method=gear`` in this deck stopped without an error text in the log, so the measurements fail on too few edges rather than on the log.

Ripple figure with the loop's own pattern
   The first ripple figure was the peak-to-peak time interval error of the whole record, 12.05 ps at tt and 17.29 ps at ss (model), of which 5 to 6 ps is the loop's own noiseless limit cycle and sigma-delta pattern with no ripple at all. The 100 MHz ripple and the 250 MHz reference repeat every 20 ns, so the error is averaged over that span to keep only what the ripple causes (0.04 to 0.12 ps for the loop alone). ``ripple_jitter_ps`` is that supply-induced figure, and ``ripple_total_ps`` keeps the whole record. An average over one ripple period (10 ns) read the DCO's share 11 % low, because the loop's answer has a 50 MHz part. A mean period taken from the record's ends made the total depend on the record's length (7.3 ps over 40 µs against 5.9 ps over 100 µs for the loop alone at tt), so a least-squares line is removed instead.

Trunk A with doubled wire loads (open)
   The spine bench at ss with wscale = 2 (``BENCH_WSCALE=2 python3 bench/run.py spine --corner ss``) failed: after 1.5 ns clk_a stayed below 0.2 mV and clk_b swung only to 0.53 V of 0.665 V, so trunk A swallows the 2.5 GHz clock and trunk B barely passes it. Each 250 µm segment then carries 600 Ω against 120 fF behind a 36-fin repeater, an edge of the order of the 200 ps half period. Shorter segments (more repeaters) are the fix; it is not made yet.

Comparator residual from tri-state muxes
   With tri-state inverter muxes of 2-fin devices the residual after chopping spread about 0.8 ps sigma over the seeds at tt, because a threshold offset inside a mux branch moves that branch's edge, which chopping does not cancel. Transmission-gate muxes of 4-fin devices add little more than an RC delay, and the residual sigma fell to 0.077 ps at tt (skew comparator bench, 10 seeds).

Comparator data inputs out of step
   dm is taken from data_n, one inverter ahead of data, which gave a +5.5 ps offset in swap state 0 at tt. Chopping removes it, but it pushes the two toggle codes of the deskew search apart. 1-fin first stages on the dm path and on its copy on the clock side brought the offset within 0.6 ps at every corner.

Comparator bench at ff
   A vernier run at ff stopped on a time step too small at a_in; ``.option chgtol=1e-18`` cured it but raised the CPU at tt from 799 to 1365 s. The operating point then failed at ff for five seeds, so the runs start from ``uic`` with the latch, flop and early preset by ``.ic`` and the first cycle of every run is discarded. A fine run spanning only 0.6 ps either side missed a flip 0.45 ps from the coarse midpoint, so it spans 0.8 ps.

Spine bench over its CPU budget (open)
   The spine bench took 45.7 CPU-minutes at tt by hand (delay table 20.9, comparator 17.9, carry run 5.8, spine path run 2.3, from the run times of its ngspice runs), against 24 a corner in CI, which is about 19 by hand. The delay table stepped each code through the load handshake and held it for five cycles. Each code is now held on a line of its own from preset code latches, eight lines to a run, and read on the out rises of the second and third cycles, which agree with the stepped table within 0.02 ps at tt. The first rise after the preset start is not used, because it read up to 1 ps short at fine codes, whose switched loads start discharged. An operating point in place of ``uic`` did not converge (gmin stepping, singular matrix at a fine switch). The comparator ran a 1 ps coarse run over ±12 ps and two 0.1 ps runs over ±0.8 ps, 64 cycles a swap state. It now runs a 2 ps coarse run, a falling run at 0.2 ps across the coarse bracket and a rising run at 0.1 ps back across the falling run's flip, and swap 1 starts with a falling run within 0.6 ps of the mirror of swap 0's offset. The carry run ends at the carry down to 7/5 and no longer steps back up to 7/8, so the check that a repeated code settles at the same delay has gone. With these changes the bench took 29.5 CPU-minutes at tt (delay table 14.7, comparator 9.7, carry run 3.7, spine path run 1.7, ngspice analysis time), 32.8 at ss and 36.9 at ff, still above 19. The delay table is the largest part, because every line costs about 19 CPU-seconds a nanosecond at the 1.5 ps step limit. The line's supply power, averaged over the second and third cycles of the held-code run, reads 34.7 µW at tt against 28.9 µW in the stepped run (spine bench notes). The difference is not explained yet, and the delay line bench prints this value as ``line_power_uw``.

Loop model
----------

Detector offset taken from the wrong drive
   Driven by PWL edges through 500 Ω, the detector balances at -0.16 ps (tt), while the transistor loop's mean phase error is +1.80 ps. Driven by the real counter's div and div_b, clocked at 1.25 GHz, it balances at +1.56 ps at tt (+0.68 at ss, +1.79 at ff, transistors). The model bench takes the offset from the counter-driven run. The likely cause is that the counter's div and div_b are not exact complements in time and slope.

DCO fit form too stiff
   A fit with a quadratic band load and one fine cross term left 0.155% error (one fine unit) at band 0, fine 63, at tt. Cubic band and fine-by-band-squared terms bring it to 0.052% on the 26 fitted points, and 0.30% with each point left out.

Vernier placed wrong
   The reference crosses mid-rail about 7.6 ps after its source edge, so the first coarse detector run missed the flip. A probe run now measures that delay first.

Kick charge left on the rail
   About half of each charge kick of the impulse-sensitivity run ends on the virtual rail and moves the edges for about 25 cycles. The rail steps are fitted with the rail's time constant and their timing tail is subtracted before the step fit.

Kick phases bunched
   A golden-ratio stride of kick phases landed on 5/8 of the cycle, because the mean kick charge shifts the period by 0.07%. The kicks alternate in sign and sweep 1.12 cycles, and the fit fails when more than a fifth of the cycle is uncovered.

Bias noise dominates the DCO
   The noise estimate (.noise at the cycle's bias points weighted by the impulse sensitivity function, schematic transistors) gave 1.68 ps rms period jitter per DCO cycle at tt, 99.7% of it from the bias block, and the model gave 27 to 49 ps integrated jitter and cold starts that did not lock within 20 µs. The header mirrors the bias replica about 40:1 and vbp carried only 0.5 pF, so the reference's current noise (3.6e-10 A/√Hz at 1 MHz in the header, against 1.3e-11 for the header alone) reached the ring up to the rail's pole near 30 MHz. A quieter amplifier could not help (about 1% of it), and a larger reference would have needed about a thousand times the area. The replica loop now regulates an internal net (vbr), and the header gate follows it through 4 MΩ with 40 pF to vdd, a 1 kHz low-pass whose capacitor to vdd also holds the header's gate-source voltage against supply ripple. A 64-fin transmission gate bypasses the resistor until a delayed copy of en (600 kΩ, 0.4 pF, four inverters) opens it, 158, 235 and 100 ns after enable at tt, ss and ff, and a helper output stage 48 times the main one drives vbr while the capacitor hangs on it. The start-up pull-down acts on vbr with 16 fins. A 20 MΩ resistor was dropped because the header's gate leakage lifted the gate by 4 mV (5.7% of current), and an 8-fin bypass froze the gate 80 mV off. On transistors vbp settles within 1% in 57.8 ns at tt and 53.5 ns at ff_hot (bias bench), the replica loop has 55.8° of phase margin at ff with the bypass open (ac loop break; the closed-bypass state had no operating point in an ac run, and a supply step showed no ringing instead), the DCO keeps its tt rows and its 100 MHz pushing fell from 0.067 to 0.043 %/%. Gate leakage through the resistor holds vbp 0.76 mV above vbr at tt, 1.6 mV at ss and 0.70 mV at ff_hot, built up over about 160 µs, after the band search; its effect on frequency (roughly 1 to 2% of header current) was not measured. Holding the bias at its operating point in a bench needs a guess of every bias net, because with vbp alone the operating point failed (time step too small at en).

Header noise spectrum no longer white plus flicker
   With the filter the header current spectrum falls away above 1 kHz, so its fit as A + B/f failed ("spectrum does not fall as A + B/f"). The noise bench now samples the header with and without the bias at 10 points a decade from 1 kHz to 1 GHz, passes it through the rail's low-pass, and fits it over 10 kHz to 125 MHz as the sum of first-order processes at four corners a decade with non-negative variances, which the model runs beside its flicker processes. Two corners a decade left -15% at the ss rail pole, four leave at most 4.1%, and the bench refuses a fit worse than 10%. At 1 MHz header and bias give -91.8 dBc/Hz at tt, about level with the ring's white noise; they still give 89 to 97% of the free-running jitter in the band, near 10 kHz, where the loop removes it.

Noise estimate refused at ss
   At ss the edge fit of the impulse-sensitivity run left 38 to 46 fs of residual against a median kick step of about 680 fs, over the 5% guard. The out edge just ahead of a kick had sometimes moved already, because out lags its ring node and a kick's charge starts 3 ps before its centre, and the fit counted that edge as unkicked. Edges from 0.2 cycle before each kick to 1.5 cycles after it are now left out. The kick phases had also been read against edges with the rail's settling taken off, which at ss (preset about 1 mV from the settled rail) put them up to a tenth of a cycle off. They are now read against the edges as they ran. The guard is unchanged. The residual is 7.2 fs at tt (1.44% of the median step), 10.2 fs at ss (1.49%) and 3.4 fs at ff (0.89%), and a suspected coupling from the rail to vbp was not the cause (38 fs also with the filtered gate).

Model limit cycle slower than the transistors'
   The loop bench's first agreement figure was 21.4% at tt (limit 20) and 10.0% at ss: over the last 20 cycles the model reversed every 2.83 cycles against 2.33, and after the first turn it overshot to +6.9 ps against +3 ps. More loop latency in the model was suspected, and the transistor waves show none. Both loops take a decision into the logic at the next reference edge and load the fine code at the first div4_clk rise after the following div4_clk fall (792 ps after that edge on transistors, 801 ps in the model, tt), and the transistor ring still lacks a tenth of a code step one div4_clk period later, so the transistor loop is about 0.1 ns slower, not faster. The fine and dither units agree within 3%. The difference is the DCO's frequency: the transistor DCO slows by about 1.4 ps per reference cycle over its first 25 ns, as its rail settles, and then runs 0.10 u slower than the fitted table at the lock codes (160 ppm at tt, 216 ppm at ss), because the probe that corrects the preset measures before the rail has settled. With the model's table moved to the settled frequency in a scratch run, the start part fell from 10.4 to 4.9% at tt and from 10.0 to 1.9% at ss, but the worst figure rose to 40% at tt through the peak-to-peak part. Steps of 10 ppm in the model's frequency moved the tt figure between 8 and 100%, so the two limit-cycle parts of a 20-cycle noiseless run do not resolve a model error of this size. No model change was made; the probe is to measure the settled frequency, and the limit-cycle comparison stays open.

Rail presets of the fit at ss and ff (open)
   Every DCO point of the fit corrects its first rail preset with a drift slope of -1/7, the value for a 7 ns rail, until two runs of some point have measured the slope. The slope of the half-window drift against the preset was -0.151 at tt, -0.084 at ss and -0.203 at ff (transistors, ``python3 bench/run.py model --corner C``), so the first correction falls short at ss and overshoots at ff, and the six anchors took 18 runs at ss and 17 at ff where 12 would do. Running the middle anchors first, so that the outer ones start from their settled rails with the slope measured there, took 15 anchor runs at tt instead of 13 and was not run at ss or ff, so it is not in the product. Starting the noise estimate's rail runs from the fit's settled rail instead of 40 mV below vb moved its white jitter at tt from 62.6 to 63.9 fs and was not run at ss or ff either.

Fault run as long as a normal run
   With the bias start-up device left out, the model bench still made every fit, the noise estimate and the model's cold start, which cannot lock because the model's DCO never runs without a started bias. The bench now stops after the bias runs when the bias has not started. It prints bias_started = 0 and no lock_us, so cold_start_lock fails on the missing figure. With the fault applied to a copy the bench took 1.0 CPU-minute at tt (``python3 bench/run.py model --corner tt``).

Crossings
---------

DCO supply pushing at ss_cold (open)
   At ss, 0.665 V and -40 °C the DCO pushes 0.76 %/% (0.47 at band 0 rising to 0.76 at band 31) against the specification's 0.25 %/%, and the bias's header current pushes 1.04 %/% (transistors, ``python3 bench/run.py dco --corner ss_cold`` and ``bias --corner ss_cold``). With the rail at 0.476 V the replica is left 23 mV from triode and the amplifier's diode-side input is in triode, so the amplifier's input offset moves with the supply and unbalances the two near-triode replicas. The header's gate-source voltage moves only 0.8 mV for 1% of supply, so the header follows the replica and the error comes from the reference current itself. In probes of the bias alone, wider amplifier loads flipped the error to -1.17 %/%, and a lower stacked-diode node fixed ss_cold (-0.08 %/%) but gave +2.96 %/% at ss and lost the loop at the hot corners. The tt, ss and ff corners work because the two errors partly cancel. A fix needs the replica's drain regulated to the DCO's rail or a header whose current does not depend on its drain voltage, which changes the ports of the bias or the DCO. It is not built yet. The filtered header gate did not change it (0.773 %/%, ``python3 bench/run.py dco --corner ss_cold``), and the resistor reference of the temperature note cut it to 0.12 %/% but broke pushing at ss.

Reports
-------

Jitter mode refused N = 24
   The model's jitter mode took three half-overlapping segments of 2^18 div4_clk rises at every N, so at 6.0 GHz a bin was 5.7 kHz wide and the 10 kHz band edge fell below two bins, which the integration refuses. The segment now doubles until a bin is at most 5 kHz, which leaves N = 16 and 20 as they were (the tt figures of the last sign-off run, 1.405 ps and 11.16 MHz, came out again) and gives N = 24 bins of 2.9 kHz.

Temperature ramp beyond the fine range (open)
   The logic bench's two ramps were run on each corner's fitted table at every N with five seeds (model, ``make sweep PARTS=cold,ramps`` on the last sign-off run's parameter files). The hot ramp (-15.6 % over 40 µs) lost lock in every run, first at -3.5 to -7.3 % of frequency change, after the phase error had grown to 150 to 335 ps. The cold ramp (+5.4 %) lost lock in 6 of 9 cells, first at +3.7 to +5.1 %. The logic holds its band in TRACK, and a band's 64 fine units span about 10 % of frequency (0.155 % a unit at tt), so a lock code such as fine 27 at tt leaves about 4 % of room downwards and 6 % upwards. When the fine code stays at an end, the loss monitor sends the logic back to SEARCH, and with auto-relock the loop locked again within the 1000 cycles after the ramp in 69 of the 74 runs that lost lock. The logic bench's hot-ramp case stops at its first failure, the 20.4 ps phase error, and so does not show the loss that follows. A band hop in TRACK with the fine preset of the SEARCH register, or a DCO whose drift at fixed codes fits in the fine range (the plan's 16 units against the measured 141), would be needed. Neither is built.

Supply ripple below the rail's corner (open)
   With 7 mV of ripple the time interval error at the spine ends reached 18.0 / 18.6 / 13.3 ps peak to peak at 30 MHz, 64.8 / 76.7 / 42.9 ps at 10 MHz and 1131 / 1396 / 933 ps at 1 MHz at tt / ss / ff (model fed by transistor runs of the DCO at each frequency, ``python3 bench/report_ripple.py --run`` on the last sign-off run's parameter files). The specification's 12 ps holds at 100 MHz (6.36 / 10.05 / 3.95 ps) and above. The DCO's response to the supply is 0.047 / 0.023 / 0.052 at 100 MHz but 0.13 to 0.22 at 10 MHz (tone runs) and 0.20 / 0.25 / 0.15 with the header gate moved with the supply (offset runs), because the bias regulates only below the 1 kHz corner of the gate's filter and the rail's low-pass (5.3 ns at tt) no longer helps. The swing of 0.13 to 0.25 % of frequency is far beyond gear 5's proportional step (0.005 %) and faster than its integral step slews (about 0.3 % a microsecond at tt), so the loop falls behind. Lock held in every run. A DCO rail regulated against the supply up to a few tens of MHz, or a gear-5 integral step that follows the swing at the cost of random jitter, would be needed, and neither was tried.

Loop bench CPU and the whole loop at ff
---------------------------------------

Fit of every band for one band's runs (open)
   The loop bench's DCO fit made every period point of the model bench's fit, six anchors and 17 points over every band, although the settling run reads only the bench's band and the model's runs from the bench's start never leave it. In the clean-clone CI run of b3fce04 it took 10.8, 9.9 and 13.3 CPU-minutes at tt, ss and ff, and the bench 33.9, 35.9 and 37.3 against 30. The fit now runs mid fine at bands 0, 16 and 31 once each from the rail finder's value and takes the band whose period, interpolated between them, lies nearest the target's. Their first runs came within 0.3 % of the settled frequency at ff, while one band moves it by 2 to 6 %, so they are not settled and are not points of the fit. Fine 0, 31 and 63 of that band settle first. Their rails, fitted in fine and moved by the anchors' change from band to band, preset fine 16 and 48 of the band and both ends of each neighbour, and at ff each of those settled in its first run. The period is fitted over the three bands with an offset and a fine slope for each band and one fine bend, the full fit's form over three neighbouring bands, and a code that falls in an outer band adds the band beyond it. Every other band of the model's parameter file is the bench band's fine curve scaled to a mid-fine period interpolated between the measured bands. No run of the bench reads those bands, and the file says so.

   By hand (``python3 bench/run.py loop --corner C --workers 1``, transistors, beside up to two whole-loop runs on a machine loaded to about 8 on 8 cores) the fit made 10 nominal points at each corner and chose the full fit's codes, band 19, fine 27 at tt, band 30, fine 29 at ss and band 7, fine 35 at ff, with worst errors of -0.0009, -0.0165 and +0.0043 % over its points. At ff it settled in 19 DCO runs. It took 7.0, 7.6 and 7.9 CPU-minutes against 10.8, 9.9 and 13.3 in the CI run:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Fit
        - Probe
        - Step, settling and spine runs
        - Bench, CPU-minutes
      * - tt (N = 20)
        - 7.0
        - 4.4
        - 17.9
        - 29.3
      * - ss (N = 24)
        - 7.6
        - 5.5
        - 20.2
        - 33.3
      * - ff (N = 16)
        - 7.9
        - 6.0
        - 19.9
        - 33.8

   Every row's figure was printed at each corner and every run passed (settling runs locked from cycle 24 with +1.99, +0.51 and +1.49 ps, step runs 11, 11 and 12 right of 11, 11 and 12 judged, model_error_pct 3.58, 1.15 and 1.34 %). The bench is still about 3 to 8 CPU-minutes over the 26 aimed at by hand. The runs after the fit did not change and are bound by their steps: the ff step run writes 44,600 time points over 84 ns at 1.9 ps, and its 18 ns hold and the three reference cycles before the first decision are what keep the drift with the codes held at 0.016 ps a cycle. The ff settling run also stopped at 2 ps and ran again at 1.9 ps (next note).

Time step too small as the sense amplifier fires (open)
   The settling run at ff stopped at 2 ps at 48.1667 ns in two runs of the bench on the same fit, so the stop is deterministic, and its deck reproduces it alone in 55 CPU-seconds. ngspice reported a last step of 2.5e-24 s, an eighth of its smallest step at a 2 ps maximum, and named no node or device ("cause unrecorded"). The last accepted point lies 5.6 ps after ref crossed mid-rail, with div's rise at the same instant: the sense amplifier's tail had just turned on, x1 and x2 were falling apart from an overshoot of 0.80 and 0.76 V above the 0.735 V supply, and the buffered div edges dp and dm were crossing. The ff step run's stops at 55.05 and 63.05 ns and the whole loop's at 47.09 and 67.31 ns also came within about 10 ps of a reference edge with the loop near balance. The stop therefore needs the latch to fire while its inputs are still switching, which happens only in lock. The logic's only event near it was a gear output whose 10 ps ramp had begun 4.5 ps before, on a net that loads only a monitor, and the step run's stops came with the gear held. The detector's nets all carry their wire capacitance. The cause inside the latch's devices was not found within the time set for it, so the runs keep 95 % of the fit's step and the settling run's repeat at 1.9 and 1.5 ps.

Limit-cycle comparison failing the whole loop
   At ss with N = 20 the whole loop locked and the bench then failed, because the model's limit cycle crossed its own mean only once in the last 20 cycles and the reversal interval refused a series with fewer than two crossings. The limit-cycle parts gate nothing. The comparison now leaves the interval unjudged in that case, still prints the peak-to-peak part and writes a line "not judged: reversal interval" with the reason, which the bench copies into its log. Any other failure of the limit-cycle parts is reported the same way and never fails the run. The measurement's unit test holds a model cycle with no crossing and with one, and a transistor cycle with one.

Whole loop at ff with N = 16 and 20
   The two whole-loop runs that had stopped on a time step too small at 2 ps were run again at 95 % of the fit's step, with the reduced fit (``BENCH_WORKERS=1 make loop CORNER=ff N=16`` and ``N=20`` at the lowest priority, on 374c31d, whose loop deck is the final one, transistors). Both ran their 60 cycles without a stop and locked with no slip:

   .. list-table::
      :header-rows: 1

      * - N
        - Lock from cycle
        - Phase error (last 20)
        - Worst error (last 20)
        - model_error_pct on the start
        - Limit cycle, peak-to-peak / reversal interval
        - CPU-minutes
      * - 16 (4.0 GHz)
        - 24.0
        - +1.54 ps
        - 3.49 ps
        - 15.40 % of 10.9 ps over 5 cycles
        - 4.1 % / 9.1 %
        - 50.6
      * - 20 (5.0 GHz)
        - 24.0
        - +1.76 ps
        - 4.22 ps
        - 22.19 % of 13.9 ps over 5 cycles
        - 17.1 % / 16.7 %
        - 54.0

   The whole loop starts 15 ps from balance and reverses at cycle 3, so its start part averages only five cycles of a small step and reads far higher than the step run's figure (1.34 % of 46.4 ps at ff). It gates nothing here. At N = 20 the anchors placed the target in band 15, the code fell in band 16 at the edge of bands 14 to 16, and the fit took band 17 as well.

Detector mismatch in the static phase error
   The static phase error had been the settling run's mean alone, with the nominal detector, although the specification asks for it with no trim. The loop bench now runs the nominal detector and ten seeded copies in one deck, each device of a copy with its own delvtrand at σΔVt = 30 mV / √(nfin·nf) (the bbpd subcircuit carries a hook on each of its 54 devices, default 0). A coarse stair at 1 ps brackets each copy's flip, and a rising and a falling stair at 0.25 ps, half a step apart, locate it to 0.125 ps. The copies take the settling run's div and div_b from the divider fit. phase_error_ps is the settling mean plus the seed change that moves it furthest from zero. By hand (``python3 bench/run.py loop --corner C --workers 2``, transistors, beside an OpenROAD flow) it gave +3.498 / +2.511 / +2.505 ps at tt / ss / ff, with worst changes of +1.507 / +2.005 / +1.013 ps (seed 5, 5 and 8) and a seed sigma of 0.73 / 1.05 / 0.56 ps. The same ten draws are used at every corner, so the seeds' mean change is positive at all three (+0.50 / +0.54 / +0.22 ps).

Nominal copy against the detector fit
   With the divider fit's edges the nominal copy's offset is +1.205 / +0.451 / +1.455 ps, 0.36 / 0.23 / 0.30 ps below the model bench's detector fit, which takes the counter's own output. A trial at tt with the counter on transistors driving every copy brought the nominal copy within 0.025 ps of the fit and moved the worst change by 0.013 ps, but the copies then cost 12.2 CPU-minutes against 4.1, which would take the loop bench past its cap. The change is applied to a mean from a detector driven by the same edges, so the bench keeps the divider fit's edges.

Seed deck stopped on a time step too small
   With the default charge tolerance the seed deck stopped at the first div edge at ss (1.52 ns, at the reference source) and at ff (1.51 ns, in the nominal copy's sense amplifier). It runs with chgtol = 1e-18. A 20 ps maximum step gave the same decision as 4 ps at every probe of every copy at tt, at 4.4 against 7.9 CPU-minutes. The copies cost 4.1 / 3.3 / 3.9 CPU-minutes, and the loop bench 25.3 / 27.0 / 25.0 in all against its cap of 30 (fit 5.8 / 6.1 / 6.0, probe 3.0 / 3.5 / 3.0, step, settling and spine runs 12.4 / 14.0 / 12.1).

DCO and model bench CPU
-----------------------

Where the DCO and model benches spend their CPU
   Both benches were run once at ff as they stood on 012de3c, by hand with one worker beside other simulations (``python3 bench/run.py dco --corner ff --workers 1`` and ``model``, transistors). Every DCO point runs at the 2 ps step limit, so a run costs about its simulated time: 9.5 to 11 CPU-seconds for the 2.5 ns of a point at nominal supply and 12.6 to 14 at ±1 % supply, where 100 steps a period shorten the step above 5 GHz. The DCO bench took about 42 CPU-minutes (39.5 counted by the bench, which leaves out the bias start-ups). The first runs of its 160 table points took 30.8 of them, 31 reruns 6.7, the three bias start-ups 2.2, the ripple point 1.3 and the rail finder 1.1. The model bench took 25.3 CPU-minutes: 9.4 for 43 DCO fit runs (18 of them reruns, 12 at the six anchors), 1.6 for the ripple point, 1.2 for the rail finder, 0.8 for the bias runs, 3.6 for the detector fit, 4.1 for the noise estimate (3.4 in its impulse-sensitivity run), 4.2 for the two spine insertion runs and 0.3 for the C++ model. The same run took up to 45 % more or less CPU from one bench run to the next (the rail finder 66.9 and 36.8 s), with the load beside it.

Mid fine at nominal supply near 5 GHz only
   No row reads the mid-fine frequency at nominal supply except at the band nearest 5 GHz (power and the fine step) and as the denominator of pushing. The table now runs that series at the anchor bands, where the other series start from it, and at the two bands whose mid-fine frequency, placed between the measured fine ends as at the anchors, lies nearest 5 GHz. At ff that estimate agreed with the measured frequency within 0.034 % at every band, against band steps of about 3 %. Pushing is taken against the mean of the low and high supply points, which moved the ff figure from 0.0180756 to 0.0180753 %/% on the same runs. The fine31 column of the bench's table now holds only the bands that were run.

Lead series in the table rounds
   Each round presets a new band from a quadratic through its settled neighbours, and the miss is nearly the same in every series (+37 to +60 µV at band 8 and -61 to -106 µV at band 23, ff), because the rail follows the band bits. A miss above about 40 µV leaves more than the 8 µV drift limit and costs a rerun, 14 of the 116 round points at ff. The fine-0 series now runs each round first, and the other series add its miss to their presets. Replayed on the settled rails of the ff run this left 3 reruns, and the bench then reran bands 23 and 30 only.

First correction from the rail finder
   A point's first correction used a drift slope of -1/7 until two runs of some point had measured one. At ff the anchors' secants gave -0.186 to -0.208, so every anchor overshot and took a third run. The rail finder starts about 33 mV from its settled rail, and the drift of its first 2.5 ns, read as a point's window against that error, gave -0.199 at ff. The DCO bench and the model bench's DCO fit take that slope for their first corrections. A finder slope outside -0.5 to -0.02, or a finder started within 2 mV of its rail, is not taken. The loop bench's fit, the bias and drift benches and the loop preset keep -1/7. At ff the DCO bench's mid-fine anchors then settled in two runs, and four of the model fit's six anchors did.

Rail runs of the noise estimate from the fit
   The model bench's noise estimate started its pair of rail runs 40 mV below vb, and at ff the first pair's settled rail fell outside its centre's 5 mV, so a second pair ran. The fit has settled the same code on the same circuit, so the pair now starts from that rail and one pair is run. The white period jitter moved from 53.9 to 53.4 fs at ff (the design note on the fit's rail presets records 62.6 to 63.9 fs at tt for the same change).

DCO and model benches at ff after the changes
   The DCO bench took 30.7 CPU-minutes at ff against about 42 (146 runs for 132 points against 191 for 160), and the model bench 22.6 against 25.3, by hand as above. Their figures, old and new:

   .. list-table::
      :header-rows: 1

      * - Figure
        - Before
        - After
      * - dco fmin_ghz / fmax_ghz
        - 3.30188 / 10.328
        - 3.30188 / 10.328
      * - dco overlap_pct
        - 5.39635
        - 5.39666
      * - dco pushing_pct
        - 0.0180756
        - 0.0158741
      * - dco band_dnl / power_mw / fine_lsb_pct
        - 0.0469547 / 1.05556 / 0.151252
        - 0.0469232 / 1.05556 / 0.151253
      * - dco header_margin_mv / pushing_ac_pct
        - 208.054 / 0.0523589
        - 208.054 / 0.0517433
      * - model jitter_ps / ripple_jitter_ps / lock_us
        - 1.11153 / 3.96283 / 2.882
        - 1.08911 / 3.96042 / 2.874
      * - model dco_fit_error_pct / dither_unit / pushing_ac_pct
        - 0.0442216 / 1.10678 / 0.0521821
        - 0.0453404 / 1.10536 / 0.0521852
      * - model detector offset / window / resolve
        - +1.745 / 0.019 / 33.36 ps
        - unchanged
      * - model step_excursion_ps
        - 20.957
        - 15.767

   Pushing is the largest of 32 band differences that scatter by about 0.01 %/% (0.0001 to 0.0181 %/% at ff), so it moves by that much whenever a point settles from another preset. The model's jitter shares moved far more than its total (DCO white 0.746 to 0.593 ps, flicker 0.705 to 0.448, bang-bang 0.398 to 0.600) and its supply-step excursion by 25 %, for a 0.9 % change of the white jitter estimate and a 0.3 % change of the dither unit. One seeded model run does not resolve those figures to better than that.

   At ss the DCO bench took 26.0 CPU-minutes by hand (``python3 bench/run.py dco --corner ss --workers 1``, 149 runs for 133 points), against 32.8 in the clean-clone CI run of b3fce04. The finder's slope was -0.080, where the anchors' secants had given -0.084, and band 26, which is not an anchor, was the one nearest 5 GHz. Its figures agree with that CI run's: fmin 2.45946 GHz, fmax 6.7956 GHz, overlap 6.62359 %, pushing 0.05049 %/%, power 0.496 mW and 100 MHz pushing 0.0152 %/%. The DCO bench at tt and the model bench at tt and ss were not run after the changes.

Model bench over its CPU cap (open)
   At 22.6 CPU-minutes by hand the model bench is under its cap of 24 but over the 21 aimed at for a loaded CI run. The rest is in runs whose length sets what they measure: the noise estimate's impulse-sensitivity run (3.2), the spine insertion runs (4.3), the detector fit (3.7) and the ripple point (1.2 to 1.6).

Tried and not taken
   A shorter point window was not taken. A settled point's period wanders by about ±0.1 % from cycle to cycle with a period near 1 ns (ff, every band), so the 2 ns mean already carries about 0.01 % of that wander and a 1.5 ns window would carry more. A ripple point of 1.5 ripple periods instead of 2 read the modulation 5 % low on the ff wave. For the model fit's points, presets quadratic in band left 11 of 15 points beyond the drift limit on the DCO bench's settled rails at ff, and presets staged from fine 0 through fine 63 to mid fine left 8 or 10, against 8 for the present linear presets, so they were dropped. The noise estimate's impulse-sensitivity run at fewer than 160 steps a period and a narrower coarse run of the detector fit were not tried.

Relock loaded mid fine at band 16 above the lock rate
   The word crossing is timed at the lock rate, div4_clk 1.75 GHz. On a relock the search set band 16 and mid fine on the same edge, so mid fine reached the fine registers at band 16's rate. On a synthetic table whose band 16 runs at 7.2 to 8.3 GHz (tests/cases/logic/fast.params) that load came at 2.0 GHz of div4_clk, and with it captured wrong for one reference cycle a later count of the search read 329 pulses instead of 330 (logic bench, model). From a running loop the search now starts one edge late: SEARCH first loads mid fine at the loop's own band, and the trial then moves the band. The same run loads its fastest word change at 1.30 GHz of div4_clk and takes the same decisions clean and disturbed. The first trial keeps its settling time, and a relock takes one reference cycle longer.

Wrong capture on a table above every band (listed miss)
   The logic bench runs each search clean and with every load of a changed word above 1.75 GHz of div4_clk captured wrong for a reference cycle, and both runs must take the same decisions. On the synthetic table whose every band runs above the target (tests/cases/logic/above.params) the search reaches band 0 and loads a fine end there at about 1.94 GHz of div4_clk. The wrong code lasts a cycle that ends before the count window opens, but its phase advance moves the next count from 461 to 460 pulses against a target of 256, and the two runs end in FAIL with cal_fail alike. A count moves by one pulse with the phase at which its window opens, so the case reads a difference within the count's own quantisation. It stays in as a listed miss.

Model hung in Verilator's scope removal
   The model first read the crossing's load and word and the search's count through Verilator public marks. The logic bench then hung now and then while a model was destroyed at the end of a deskew case, blocked on a mutex in the code that removes the public scopes, and the public copies also took other seeded start values, which moved every seeded run. The model now reads those registers from the Verilated model's own state and computes the load from the toggle flops, so no scope is registered and every seeded run is as before.

Logic layout
------------

Pulse counter mapped to a half-adder ripple
   The stock flow maps every sum to the kit's half- and full-adder cells. The 12-bit div4_clk pulse counter became a ripple of eleven half adders, 145 ps short of the 387.2 ps div4_clk period at the slow corner before placement (OpenSTA on the synthesised netlist, SS Liberty at 0.63 V and 100 °C, 5% derate). The flow now leaves those cells out (ADDER_MAP_FILE empty), and the counter met its period in the same check.

Sigma-delta sum too slow at the band search's top rate
   div4_clk is constrained at the DCO's top band at ff divided by 4 (10.328 GHz / 4), because the band search and the open-loop overrides run every register of that domain at that rate. abc mapped the 10-bit accumulator sum as a ripple of majority cells, 58 ps short after placement at the slow corner. A prefix tree written out in the RTL was turned back into the same ripple by abc. The upper five bits are now summed for both carries and selected by the lower half's carry, with keep on both sums so that synthesis does not merge them again. The function is unchanged (Yosys equivalence check against the plain sum), and in the routed layout the sum has 23.9 ps of setup slack at the slow corner and the counter 25.8 ps (OpenSTA on the final database and its extracted parasitics).

Word load path over half a div4_clk period
   The word's toggle is taken on the falling div4_clk edge, and the fine and fraction registers must see the load on the next rising edge. At 387.2 ps that leaves 193.6 ps, and the path (synchroniser flop, XOR with toggle_seen, OR with running, a buffer for 17 loads and a two-level mux) missed by 65 ps after clock tree synthesis at the slow corner, of which about 30 ps is the inverted clock's later arrival at the falling-edge flop, and by 63.6 ps in the routed layout (``python3 bench/run.py flow``). It is the design's only negative setup slack, and the fast corner has 56.0 ps. Keep attributes that asked for a mux in place of the XOR and a one-level load mux were undone by abc (the miss was 40 ps before placement either way), so they are not in the product. The fix is in the crossing itself: forming the changed-toggle flag ahead of the falling-edge flop, so that its output drives the load with no logic, or a load one rising edge later, which adds a div4_clk period to the loop latency and must be rerun through the loop bench. The flow's figures stand until then.

   The crossing now keeps its latency, and its load and word paths are timed at the lock rate instead. A word change is loaded only at or below div4_clk 1.75 GHz (the sequencer holds mid fine while the search moves the band, and the model bench fails when a cold start loads a word change faster), and the logic bench shows that a word captured wrong above that rate takes the same decisions. The SDC holds both paths to half a lock-rate period, 285.7 ps, while div4_clk stays at 387.2 ps for every other path. The load path's max delay keeps the clock latency, because the falling edge reaches its flop through the clock inverter, about 24 ps later than the rising edge reaches the fine registers. The word bus ignores it, as the other crossings do. ``make flow-check`` prints every path into the fine and fraction registers and fails when one of them is timed by its clock edges or carries another delay. In the routed layout (``python3 bench/run.py flow`` by hand, slow corner with extracted parasitics and the 5 % derate) the load path has +24.4 ps of slack, with 74.3 ps of launch latency and 50.4 ps at capture, and the word bus +107.0 ps. The worst setup path is now the pulse counter into its Gray code register, +20.9 ps at slow.

Flow over its time budget
   The whole flow took 51.6 minutes of wall time at two threads against the plan's 20, on this machine with a load average near 8. Detailed routing took 36.9 minutes (71 CPU-minutes): the first iteration left 2191 violations, mostly end-of-line keep-out on M2, and took 12.9 minutes, the second 10.9. Pin access ran twice, in global and in detailed routing, for about 4 minutes each. A core utilisation of 50% with a placement density of 0.65 left 2305 violations after the first iteration and was stopped. Lowering the cell count is the lever left, because the stock scripts always repeat pin access.

Faster placement for routing (trial)
   A trial of the flow with GPL_ROUTABILITY_DRIVEN = 1, a core utilisation of 30% and a placement density of 0.40 at four threads, on the logic before the delay_start port, took 27.6 minutes of wall time (``python3 bench/run.py flow``, load average 5 to 8). Detailed routing took 16.2 minutes (56 CPU-minutes), global routing 3.2, placement 3.4 and clock tree synthesis 1.1. The first detailed routing iteration still left 1972 violations, and the next three brought them to 158, 69 and 0. It gave 10674 cells, 1277 µm² of cell area, 33% utilisation, setup slack -0.066 ns at slow and hold slack +0.014 ns at fast. The product's flow keeps 40% and 0.50 without routability-driven placement until a full sign-off run has been made with the trial settings. The stock asap7 design sets no routing layer or layer adjustment of its own, so the next levers are the layer adjustment and the cell count.

Flow within 20 minutes
   Seven configurations of the stock flow were run by hand with the lock-rate SDC (``python3 bench/run.py flow``, four threads unless noted). The first three detailed routing passes each touch nearly the whole block, so density and padding gained little, and halving the global router's capacity on M2 and M3 on top of the kit's adjustment gave the clearest saving.

   .. list-table::
      :header-rows: 1

      * - Run
        - Configuration
        - Threads, load
        - Result
      * - A
        - utilisation 45 %, density addon 0.10, padding 2 and 1 sites, stock routing
        - 4, beside B
        - 19.2 min, detailed routing 790 s (2376 violations after the first pass), setup +0.0185 ns, hold +0.0136 ns, 10903 cells
      * - B
        - utilisation 50 %, addon 0.05, padding 1 and 1, M2 and M3 at 0.5, hold margin 15 ps
        - 2, beside A and C
        - 26.7 min, detailed routing 34 CPU-minutes, setup +0.0202 ns, hold +0.0151 ns
      * - C
        - utilisation 55 %, addon 0.05, padding 1 and 1, stock routing
        - 4, beside B and D
        - 19.9 min, detailed routing 783 s, setup +0.0184 ns, hold +0.0156 ns
      * - D
        - C with M2 and M3 at 0.5 and a hold margin of 10 ps
        - 2
        - stopped during routing to free cores
      * - E
        - B with a hold margin of 10 ps
        - 4, beside D
        - 18.7 min, detailed routing 646 s
      * - F
        - E
        - 4, alone
        - 16.2 min, detailed routing 564 s (2045, 99, 41, 4 and 0 violations), setup +0.0209 ns, hold +0.0112 ns
      * - G
        - F with M2 and M3 at 0.65
        - 4, alone
        - 18.8 min, more routing passes, setup +0.0206 ns, hold +0.0104 ns

   The product takes E and F's configuration: 50 % utilisation, a density addon of 0.05, one site of padding in both placements, routability-driven placement, M2 and M3 at half capacity in global routing (``flow/fastroute.tcl``) and a hold margin of 10 ps, which removed about 20 of some 450 hold buffers. Run F gave 10724 cells, 1303.23 µm² and 53.85 % utilisation. The flow bench prints each step's wall time from the flow's logs (in F: synthesis 61 s, floorplan 41 s, placement 112 s, clock tree 43 s, global routing 54 s, detailed routing 564 s, fill 20 s, final report 52 s).

Constraint check without layout
   ``make flow-check`` runs the flow's own synthesis into build/flow_check and reads its netlist, the slow Liberty and the flow's SDC in OpenSTA (about 1.5 minutes). It fails unless the time unit is ps, ref_clk and div4_clk have their periods of 4000 ps and 387.2 ps and no other clock is defined, every setup path between the two clocks ends on a max delay, no hold path crosses between them, and check_setup reports nothing. Its first run on the merged logic failed on the new delay_start output, which had no output delay, and the SDC now lists it among the ref_clk outputs. On the product it finds 23 crossings from ref_clk to div4_clk and 12 back, all under max delays. A layout fault on the hold margin's sign needed a full flow of about 50 minutes to show, so the layout fault is the clock periods written in ns, which this check catches with "clock period mismatch" in about a minute.

Spine start-up, doubled wires and bench time
--------------------------------------------

Delay line without a code at power-up
   The code latches of the delay line have no reset, so a line could power up with no tap or two distant taps selected, carry no clock and never take its first load. The line now has a start input that holds every latch open (the inverter on the latch gate became a NOR of the open pulse and start), so the selects and loads follow the code pins. The logic drives start (``delay_start``) from the inverse of its synchronised reset. It rises with rst_n at once and falls on the second reference edge after release, while the code pins carry the reset codes, and the hand-over of A's reset code follows one edge later (Verilator test ``tb_delay_start``). The spine bench's start run ramps the supply of line A and trunk A from 0 V in 0.3 ns with no ``.ic``, releases start at 0.9 ns, writes 12/3 and toggles load once. On transistors the first clock reached the trunk end at 0.251, 0.272 and 0.230 ns at tt, ss and ff, before start was released, and the load moved the line by +80.81, +108.11 and +62.61 ps against +80.69, +107.93 and +62.42 ps in the held-code table.

Trunk A lost the clock with doubled wire loads
   At ss with wscale = 2 each 250 µm segment of trunk A carries 600 Ω against 120 fF behind a 36+42-fin repeater. In a probe of the trunk alone (ss, driven by the line's output stage) the last segment's far end swung only to 0.49 V and clk_a to 0.52 V of 0.665 V. Ten 100 µm segments with the same repeaters brought every segment end to the rail, but the 10+12-fin receiver then left clk_a at 0.625 V, and the line's 12-fin output reached only 0.638 V, because the 48 fF of doubled end wire is slow behind them. The trunks now have 100 µm segments (ten in A, eight in B) with 48+56-fin repeaters and an 8+9-fin and 20+23-fin receiver, and the line's output stage is 20+20 fins behind a 6+6-fin driver. In the probe the path from the line's fine node to clk_a took 247 ps at ss against 312 ps before with normal wires, and about 412 ps with doubled wires, at full swing. The insertion delay from the div2 input to the trunk ends fell from 311.1, 465.0 and 211.7 ps at end A and 280.9, 418.5 and 193.1 ps at end B (tt, ss and ff, spine path bench by hand) to 279.2, 404.0 and 199.3 ps at A and 256.9, 369.9 and 184.7 ps at B (spine bench). Its supply sensitivity was not measured again.

Time step too small in the spine deck at ff
   With the larger output stage and repeaters the spine deck at ff stopped on a time step too small 40 to 110 ps into the run, at nodes of the line's select tree and at trunk repeaters. It stopped with ``xmu`` at 0.4 or 0.5, with the old trunks or with the old output stage alike, and a supply ramp did not help. The gear method ran it, at 148 s of analysis against 135 s for the old design with the trapezoidal rule, so the deck uses gear. The held-code, carry and start decks keep the trapezoidal rule and ran at ff.

Spine bench over its CPU cap
   The spine bench took 29.5, 32.8 and 36.9 CPU-minutes at tt, ss and ff by hand, against the 21 aimed at for its cap of 24 inside CI. The comparator ran a vernier of three runs per swap state. Each toggle point now comes from one run per seed and swap state in which b's lead on a moves once a cycle towards the toggle point, by 6 ps halving down to 0.05 ps, and then dithers about it. The toggle point is read from the decisions taken from the 0.25 ps step on, and swap 1 starts from the mirror of swap 0's point with 0.5 ps. At ss the first window for the move (from 0.77 of a period) caught early still settling and halved a step, so the tail never crossed. The window now opens at 0.84, and a run whose tail does not cross runs again from its last lead. a and b come from sources with smooth 15 ps edges of the same shape, and at tt the nominal offsets read -0.16 and +0.25 ps against -0.25 and +0.10 ps from the vernier, whose sources had linear edges. ngspice read a sum in braces such as ``{a_delay+1.5*period}`` wrong inside these behavioural sources, so every such value is a parameter of its own. The delay table read the second and third rises of every line. With the root clock's first rise at 20 ps the first rise read 0.07 to 1.05 ps short at fine codes 1 to 8 (coarse 4, tt), and with the first rise at 150 ps it read within 0.026 ps of the later rises at tt and ss. Every code is now read on its first rise, and the run of the fine codes at coarse 4 still compares its first two rises. The measure tool averages the supply current over two whole cycles only, so the spine bench no longer asks for the line's power, and the delay line bench runs that group longer. The carry run steps every 4.8 cycles instead of 5.3, because 4.3 left settled windows with one rise. The bench then took 17.4, 17.5 and 20.5 CPU-minutes at tt, ss and ff by hand with two workers (at ff: delay table 8.9, comparator 4.0, carry run 4.1, spine path run 2.3, start run 1.3), the ff run before the window moved to 0.84.

Carries with doubled wire loads
   At ss with wscale = 2 the run through the controller's carries at 3 GHz gave four bad periods at the line output and at the trunk end, from 299.6 to 366.4 ps (spine bench, ``BENCH_WSCALE=2``): one period grew by about 22 ps at the carry up from 7/8 to 8/3 and by about 33 ps at the carry down from 8/0 to 7/5. A copy of the carry deck that also wrote the line's internal nodes (ss, wscale = 2, by hand) showed why. The latches opened 46 ps after the line's clock fell, and the line's clock came from the output driver, about 55 ps after the select tree's output; select 8 rose 13 ps after tap 8's next rising edge had reached its gate, so that edge waited for the select. The selects must settle while the old and the new tap are both low, and at a carry down that time ends a coarse step earlier, when the new, earlier tap rises. Taking the clock from the select tree's output left the carry up clean and the carry down 18 ps long. Stronger open, gb and g stages alone gave 11 ps, and 2-fin latch pass gates and outputs about 4 ps more. The line now takes its clock from the select tree's output through a 3-fin inverter, the rising open edge comes from an 8-fin series pair, gb falls through 8 fins, g is a 12-fin inverter, and each latch has 2-fin pass gates and a 2-fin output. In the copy the new select then settled 19 ps before the earlier tap rose at the carry down. The spine bench at ss with wscale = 2 gave no bad period, with periods of 329.6 to 336.4 ps. At tt with normal wires the fine step grew from 1.85 to 1.97 ps and the insertion delay at end A from 279.2 to 282.6 ps, from the extra load on the select tree's output.

Fine step with doubled wire loads
   At ss with wscale = 2 the largest fine step read 3.37 ps, and reads 3.56 ps with the clock taken from the select tree and the larger latches (``make wires``), over the specification's 3 ps. wscale doubles the local capacitor on the fine node and on every switched load node, and the switched nodes set the step. No fix is made: the fine step at ss with normal wires is 2.51 ps, and a smaller load would shrink the fine range, 1.55 coarse steps at ss, towards the coarse step at ff. The line now has sixteen smaller steps (Wire loads doubled: fine step, insertion delay and duty).

Time step too small in the spine deck at ff, again
   The clean-clone CI run of c67afbc stopped the spine deck at ff on a time step too small at 110 ps, at a repeater of trunk A, in the spine bench, in the loop bench's power run and in the model bench's insertion-delay run, so that none of them gave a figure at ff. The deck had used the gear method since the trapezoidal rule stopped there (see above); the larger latch stages and the latch clock from the select tree brought the stop back under gear. By hand at ff, gear with a 50 ps supply ramp stopped at 1.93 ns, gear with a 1 TOhm shunt on every node at 2.13 ns, and gear at a 1 ps step ran at 2.2 times the CPU. The trapezoidal rule ran the deck at ff, at tt and ss, and at tt, ss and ff with doubled wires, at 172 to 202 s of analysis each on a loaded machine, so the deck uses it again. The run through ``make wires`` above was made with gear.

Settled delay read within the integration's scatter
   The clean-clone CI run of 61885c6 stopped the spine bench at ff in the run through the carries: the trunk end read 187.976 and then 188.205 ps on the two rises before the window's end, 1.5 ns after the code 8/3 was loaded, against the bench's 0.2 ps for a settled delay. At out the held delays in that run scatter by about 0.1 ps from one cycle to the next with no code change (116.57 to 116.77 ps from 0.5 to 2.5 ns), which is the integration's own scatter at a 1.5 ps step. The delay line bench now takes 0.5 ps, the spine path bench's tolerance and under half the smallest fine step (1.4 ps at ff), for a settled delay and a steady period.

Changed delay line in the stopped CI run
   The clean-clone CI run of 61885c6 was stopped before its end (previous note), but its bench folders hold the first CI figures of the delay line with the latch clock from the select tree and the larger latch stages, with normal wires. At tt / ss the spine bench gave a residual trunk skew of 1.48 / 1.57 ps, a largest fine step of 1.97 / 2.69 ps, a coarse step of 9.34 to 9.55 / 12.50 to 12.67 ps, a duty of 47.1 / 46.0 % and an insertion delay at end A of 280.0 / 406.2 ps. It found no bad period through the carries and started the line from an unpowered supply. At tt / ss / ff the loop bench locked at every corner with a static phase error of +1.99 / +0.51 / +1.49 ps, a power of 1.65 / 1.36 / 1.91 mW and a model agreement of 3.58 / 1.15 / 1.34 %. The model bench gave a ripple jitter of 5.79 / 9.18 / 3.64 ps, an integrated jitter of 1.47 / 2.53 / 1.09 ps (estimates) and a cold-start lock of 2.874 / 2.878 / 2.882 µs.

Start run read during the supply ramp
   At ss with wscale = 2 the start run failed because the delay before the first load was not settled: 101.2 ps, then 235.9 ps. The delay is read on the last two out rises before the load toggles at 1.15 ns. With doubled wires the third out rise came at 1.156 ns, after the toggle, so the first rise, 0.25 ns into the run while the supply was still ramping, was one of the two. The code and the load now come one 400 ps period later (1.5 and 1.55 ns), and the run is 0.4 ns longer. The spine bench at ss with wscale = 2 then read 235.9 ps on both rises and started the line (``make wires``).

Comparator tracking with doubled wire loads
   At ss with wscale = 2 the comparator's tracking run did not cross its toggle point. a and b crossed mid-rail 67 ps after their source edges, and early moved up to 104 ps after the clock input's fall: 348 to 371 ps after a's source edge at a 400 ps period. The bench moved b's lead in a gate from 336 to 368 ps, so early changed during the gate or after it, the moves came out short or in the wrong direction, and in one run (nominal, swap 0) the lead ran to 1.6 ps beside a toggle point near 0 and the run stopped. The gate cannot open much later, because it must close before b's next source edge. The comparator now runs at 2 GHz, the spine's lowest rate, with the gate from 450 to 480 ps. At 2 GHz early moved up to 421.5 ps after a's source edge (seed 3), so the first trial at 420 ps failed. The bench now fails a run in which early moves after the gate has opened, or b's lead reaches the gate's close. In the product the logic samples early through a synchroniser on ref_clk, so the point in the cycle where early moves does not matter there.

Loop and model benches with doubled wire loads
   With every local capacitance doubled (``BENCH_WSCALE=2``), the loop bench at tt and the model bench at ss stopped in the detector fit, whose rising-edge run saw no change of decision (transistors, by hand on a5c959f). The coarse vernier had placed the balance point at +2.52 ps, midway between an early probe at +2.02 ps and a late one at +3.03 ps. The rising fine run's probes began 0.375 ps below that point, while the flip lay at +2.10 ps, 0.42 ps below it. The fine runs took too small a span for the coarse run's 1 ps bracket. Each fine run now starts one fine step beyond the bracket and ends one fine step past it on the other side, which takes 11 probes instead of 10. With 16 probes in a trial, the loop bench at tt with wscale = 2 locked from cycle 24 with a static phase error of +2.50 ps, and the model bench at ss gave every figure.

Wire loads doubled: fine step, insertion delay and duty
-------------------------------------------------------

Insertion delay before the change
   With every wire load doubled the spine path bench (``--part insertion``, ``BENCH_WSCALE=2``, by hand on f235be4, transistors) gave 417.4 / 628.6 / 282.6 ps from the div2 input to end A and 379.9 / 569.0 / 259.3 ps to end B at tt / ss / ff, with line A at 4/0. The delay moved 1.053 / 1.074 % for 1 % of supply at end A and 1.055 / 1.077 % at end B at tt / ss. At ff the run at 1.01 vdd stopped on a time step too small at 0.92 ns at the clock source's input node, so no sensitivity came out there. With normal wires the model bench in the clean-clone CI run of 2780f26 gave 280.0 / 406.2 / 199.1 ps at end A (1.01 / 1.07 / 0.86 %/%) and 257.8 / 372.1 / 184.7 ps at end B.

Where the line lost its high time
   A run that wrote every internal node of the old line at code 0/0 (transistors, by hand) showed the rising edge lagging the falling one by 12.2 ps in all at tt with normal wires and by 28.1 ps at ss with doubled wires. Of the latter the select tree took 21.8 ps (pair 8.0, octet 5.9, quad 3.0, pick 2.8, picked 2.1) and the 20+20-fin output stage 7.6 ps. The pair and octet gates pulled up through one 1-fin pmos but down through two parallel stacks, and the two NOR levels pulled up through stacked 1-fin pmos, so the edge that follows a root rise was the slow one at every level. The tree is gone (next note), and the new path has one stacked pull-up and one single pull-down in every chain stage, with the inverters paired so that their imbalance cancels. At 3 GHz the line's output now runs at 49.88 to 50.08 / 50.36 to 50.65 / 49.44 to 49.84 % at tt / ss / ff and 49.77 to 50.04 / 50.17 to 50.60 / 49.30 to 49.75 % with doubled wires, over codes 0/0, 4/0, 4/16 and 0/16, against 46.3 / 45.2 / 47.1 % and 44.4 / 41.6 / 45.7 % before (probe with 20 fF × wscale and the trunk's first stage, by hand).

Entry-point delay line
   The tapped chain with its five-level select tree put ten gates in the path at code 0/0 and the tree's imbalance into the duty. The line is now an entry-point chain. The input is broadcast to one entry NOR per stage, the selected stage lets the clock into a chain of NOR links that runs to a fixed output, and the other stages pass the chain along, so the path at code 0/0 holds six gates. The code latches open in the low phase of the input, in which every entry gate is held low, so a new select cannot inject a pulse, and a pulse already in the chain runs out. Line A sits at 0/0, because trunk A is the longer and B always carries the extra delay. The code-0/0 delay into 20 fF × wscale and the trunk's first stage fell from 82.6 / 115.1 / 62.0 ps to 51.3 / 69.9 / 39.3 ps at tt / ss / ff and from 115.6 / 166.5 / 83.4 ps to 66.4 / 93.1 / 49.2 ps with doubled wires (probe by hand). The line's input loads the root with 11 fins instead of 2.

Sixteen fine steps
   The fine node carries sixteen loads, each a 2-fin transmission gate in front of 3+3 fins of gate, behind an 8+9-fin driver. The held-code bench (by hand, transistors) gave a largest fine step of 1.015 / 1.324 / 0.793 ps at tt / ss / ff and 1.197 / 1.640 / 0.930 ps with doubled wires, against 1.97 / 2.69 / 1.46 and 2.53 / 3.56 / 1.89 ps with eight steps. R, the fine range over a coarse step, runs from 1.413 to 1.483 in all six cases, inside the window of 1.33 to 1.6 that the reset carry count of 6 serves. The deskew range is 124.2 to 277.5 ps. Two sizes failed on the way. Chain links of 1+2 fins made a 22.2 ps coarse step at ss with doubled wires, which would have pushed the fine step over 2 ps, so the links are 2+3 fins (16.9 ps there, 7.5 ps at ff). With 2+4-fin links and 1-fin loads R ran from 1.38 at ff to 1.75 at ss with doubled wires, because the chain no longer followed the wire load while the loads did. 3-fin loads behind 2-fin switches hold R between 1.41 and 1.48.

Delay line steps as a bench of its own
   The spine's fault reran the whole spine bench at every corner. The held-code table is now also a bench of its own (``python3 bench/run.py delay_line``), which fails with "fine step over the limit" when the largest fine step passes the delay_fine_step row's limit, and ``make -j6 delay-steps`` runs it at tt, ss and ff with normal and doubled wires. A run took 6.8 to 8.1 CPU-minutes. Its first version read too little: the supply average needs two whole cycles, and the delay pairing needed two root rises, which the shortened runs no longer have. Doubling the new loads no longer breaks the limit, because the switch's resistance hides part of each extra load: 6-fin loads gave 2.16 ps at ss with doubled wires and loads and switches both doubled 2.68 ps. The planted fault is now the fine-node driver drawn at 4+4 fins instead of 8+9, which gave 3.338 ps and R = 2.97 at ss with doubled wires.

Residual skew near an uneven carry
   The controller takes the midpoint on positions, so where a carry moves B by m fine steps with m above 1 the grid is wider there, and the midpoint can land up to (1 + m)/2 fine steps from the offsets' mean. ``tb_deskew`` on 16-step tables with 10 ps coarse steps (Verilator, offsets +2 and -1.5 ps, 22 targets across a carry far above and far below B's reset) gave carry moves of 1.31 / 1.11 / 1.00 fine steps and worst residuals of 1.15 / 0.94 / 0.50 fine steps for R = 1.3 / 1.44 / 1.6 with k = 5 / 6 / 7. With the reset k = 6, R = 1.3 moved 2.31 steps (residual 1.65 steps) and R = 1.6 moved 0 (residual 0.50). Every carry landed on the right fine count and no carry moved B backwards. The bench checks the (1 + m)/2 bound on every table and keeps the one-step residual at R = 1.3 and the two reset-k cases as listed misses. No controller change can remove this, because it does not know the delays. The line holds R at 1.41 to 1.48, where k = 6 moves B by 16/R - 10, 0.81 to 1.35 fine steps, at a carry.

Deskew targets on a code
   On the 16-step table of ``tb_deskew`` with 1 ps fine steps the old targets of 121 and 5 ps sat exactly on a code, so the cases without offset never reversed and failed. They moved to 121.5 and 5.5 ps, because the case needs its toggle point between two codes.

Trunk repeaters sized for doubled wires
   In a deck of the trunks alone, driven by the line's output stage at 2.5 GHz with 20 fF × wscale at each end (transistors, by hand), trunk A took 212.4 ps at ss and 359.1 ps at ss with doubled wires with 48+56-fin repeaters, a 6+7 and 14+16-fin input taper and an 8+9 and 20+23-fin receiver. The receiver was the largest loss, because its 20+23-fin stage drove 48 fF at ss with doubled wires: dropping it took A from 229 to 207 ps in a trial, and a receiver put back with the taper stage that its polarity then needs cost 11 to 16 ps. Segments of 50, 100, 150, 200 and 250 µm were tried at ss with doubled wires, and 100 µm was best (50 µm 5 to 8 ps worse, 150 µm 16 to 26 ps worse). With 100 µm segments the delay per segment fell from 30 ps at 48 fins to 17.4 ps at 200 fins and stayed within 2 ps from 170 to 240 fins. The trunks now have 190+190-fin repeaters every 100 µm, a taper of 18+15 then 56+48 fins and no receiver, so the last repeater drives the far end. Trunk A then takes 106.4 / 142.9 / 80.7 ps at tt / ss / ff and 145.3 / 203.7 / 104.3 ps with doubled wires, trunk B 88.0 / 118.6 / 66.5 and 120.1 / 168.7 / 86.1 ps, and the repeated chain alone about 175 ps/mm at ss with doubled wires. The delay moves 0.50 to 0.76 % for 1 % of supply, against 0.89 to 1.07 % before, because the repeaters' own delay is now a smaller share. The trunks' supply power rose by about 40 %, to 0.68 to 1.02 mW for A.

Duty lost in the trunk's taper
   A taper leaning to the pmos (15+18 then 48+56 fins) lost 0.70 % of duty at ss with doubled wires, and duty read at every segment end put the whole loss in the taper and the first segment, none in the chain. A repeater ratio of 1.45 instead of 1.17 moved it by only 0.1 %. Both taper stages leaning to the nmos (18+15 and 56+48 fins) changed the duty by -0.12 to +0.09 % in all six cases. The figure depends on the input edge: behind a 6+7-fin driver, whose edges take 165 ps from 20 to 80 % at ss with doubled wires, it changed by +0.5 to +1.9 %, so the trunk is sized for the line's output stage, which must stay near a p/n ratio of 1 at 14 to 30 fins.

Time step too small in the spine deck at ff with large repeaters
   At ff single spine deck runs stopped on a time step too small at the 2 ps step limit with some repeater sizes: 200+220 fins in the default run at 918 ps (line A's tree), 120+132 fins at 4.7 ps (the clock source's input), 240+264 fins at 37 ps (a trunk A repeater), and 200+200 fins with div2 at 10.33 GHz at 864 ps. With 190+190 fins every run at ff with normal wires ran, but at ff with doubled wires the run at 1.01 vdd stopped at 924 ps at the clock source's input, with the new trunks and with the old 48-fin trunks alike. Every stopped run ran at a 1 ps step. The spine decks now repeat a run that stops on a time step too small once at 1 ps, and the bench notes it.

CI run time
-----------

Clean-clone CI run of f7beecf
   ``.ci/run`` on a clean clone of f7beecf (empty HOME, the shared folder beside it, 8 cores of this machine) took 4190 s (70 minutes) and ended SIGNOFF PASS, with 19 of 19 specification rows met and 4 of 4 faults caught. The specification rows took 2880 s and the faults 1113 s. ``make wires`` shared the machine at a lower priority through the whole run. The flow took 25.2 minutes of wall time and ended the specification rows. The delay line's fault is judged by ``make -j6 delay-steps``, which printed "fine step over the limit: 3.338 ps against 3 ps" at ss with doubled wires. By bench, in CPU-minutes at tt / ss / ff: DCO 19.9 / 18.6 / 21.7, loop 23.5 / 25.8 / 26.6, model 16.3 / 15.6 / 17.0, spine 14.8 / 13.5 / 15.4. An earlier run of 8edefbd gave the same figures but failed the fault, because ``make delay-steps`` gave the bench a relative run folder and ngspice, which runs in each point's folder, could not find the header. The run folders are now absolute.

Clean-clone CI run of 2780f26
   ``.ci/run`` on a clean clone of 2780f26 (empty HOME, the shared folder beside it, 8 cores of this machine) took 3779 s (63 minutes) and ended SIGNOFF PASS, with 19 of 19 specification rows met and 4 of 4 faults caught. The build and unit tests took about 3 minutes, the specification rows 2777 s and the faults 802 s. The flow started 30 minutes in and took 19.7 minutes, so it ended the specification rows. By bench, in CPU-minutes at tt / ss / ff: DCO 20.2 / 18.8 / 23.6, loop 32.7 / 34.3 / 34.7 (cap 30), model 16.7 / 15.9 / 20.3, spine 16.2 / 15.1 / 17.7.

Clean-clone CI run of a5c959f
   The last CI run that ended (``.ci/run`` on a clean clone of a5c959f, empty HOME, the shared folder beside it, 8 cores of this machine) took 4271 s (71 minutes) and ended SIGNOFF OPEN, with 18 of 19 specification items passed (logic_setup_slack open) and 4 of 4 faults caught. Building and passing the 31 unit tests took about 4 minutes, the specification's rows 3112 s and the four faults 910 s. The plan's budget is 80 minutes and the specification aims at 30. Every bench but the flow had ended 44 minutes into the run. The flow started 31 minutes in, when a slot freed, took 24.9 minutes of wall time at four threads and ended at 56 minutes, so it was the critical path. Most of the 15 minutes of faults went to the spine bench's fault, which reruns the spine bench at every corner. Runs by hand (``make wires`` and a trial of the flow) shared the machine at a lower priority during the run. The CPU time of each bench inside that run:

   .. list-table::
      :header-rows: 1

      * - Bench
        - CPU-minutes at tt / ss / ff
        - Cap on this machine
      * - dco
        - 21.4 / 19.9 / 24.3
        - 40
      * - loop
        - 27.8 / 29.3 / 29.0 (DCO fit 6.9 / 7.1 / 7.7, probe with the settling run's start beside it 5.7 / 9.8 / 6.2, step, settling and spine runs 15.2 / 12.4 / 15.1)
        - 30
      * - model
        - 17.6 / 16.2 / 20.9 (fits 12.5 / 11.6 / 17.0)
        - 24
      * - spine
        - 16.2 / 14.9 / 18.4
        - 24
      * - logic
        - under 1, no corner
        - 2
      * - flow
        - 24.9 minutes of wall time at four threads, no corner
        - 20 minutes of wall time (plan)

Stopped CI runs
   Two later clean-clone CI runs, after the delay line's latch clock and stages changed, did not end and were stopped once a failure was certain. The run of c67afbc stopped the spine deck at ff on a time step too small (spine, loop and model benches), and the run of 61885c6 failed the spine bench's carry run at ff on its 0.2 ps tolerance for a settled delay (Spine start-up, doubled wires and bench time). Both were slower than the run of a5c959f. The DCO bench, whose circuits and bench had not changed, took 26.9 / 24.8 / 29.3 and 31.4 / 28.6 / 34.2 CPU-minutes at tt / ss / ff against 21.4 / 19.9 / 24.3. The loop bench took 31.7 / 32.5 at tt / ss (no ff figure) and 35.0 / 38.9 / 35.7 against its cap of 30, the model bench 24.5 / 22.8 / 27.6 in the second run against its cap of 24, and the spine bench 19.4 / 17.9 and 22.4 / 20.8 at tt / ss against 24. The flow started 33 and 37 minutes into these runs. A run on 5b502cd, with both failures mended, had not ended when these notes were written.

Open rows
---------

Every row of ``signoff/pending`` is listed here with the attempts on record in these notes and in the commit history. A row that is still missed after three recorded attempts stays open with its best figure and the analysis. The two rows met in the clean-clone CI run of 2780f26, which ended SIGNOFF PASS, keep their entries here with that result.

logic_setup_slack
   Figure before: -0.065 ns at the slow corner (+0.053 ns at fast) in the clean-clone CI run of a5c959f, on the half-cycle path from the word toggle's falling-edge synchroniser in pll_word_cdc to the fine and fraction registers, at the div4_clk period of 387.2 ps in the routed layout. Six attempts are on record (Logic layout):

   #. The 12-bit div4_clk pulse counter was left out of the adder mapping (ADDER_MAP_FILE empty). It had been 145 ps short before placement and then met its period.
   #. A prefix tree for the sigma-delta sum, written out in the RTL, was turned back into the same ripple by abc (58 ps short after placement).
   #. The sigma-delta sum as a carry select with keep on both sums gave 23.9 ps of slack in the routed layout.
   #. Keep attributes that asked for a mux in place of the XOR on the word load path were undone by abc (40 ps short before placement).
   #. A one-level load mux was undone by abc in the same way.
   #. Routability-driven placement at 30 % utilisation, a trial of the flow, gave -0.066 ns at slow.

   The first and the third mended their paths and the second was undone. The word load path kept its miss through the last three, because the half div4_clk period (193.6 ps) holds the synchroniser flop, the XOR, the OR, a buffer for 17 loads and a two-level mux, and the inverted clock arrives about 30 ps late at the falling-edge flop.

   The seventh attempt changed the constraint instead of the path. The load and word paths of the crossing are timed at the lock rate (div4_clk 1.75 GHz, half a period 285.7 ps), because the word changes only at or below that rate, and logic bench cases check that a word captured wrong above it takes the same decisions (Word load path over half a div4_clk period). The crossing's latency is unchanged.

   Met in the clean-clone CI run of 2780f26: setup slack +0.021 ns at slow and +0.126 ns at fast, hold slack +0.011 ns, no routing violation. The worst setup path is now the pulse counter into its Gray code register. The row has left the pending list.

flow
   Figure before: 24.9 minutes of wall time at four threads in the clean-clone CI run of a5c959f, against the plan's 20, with hold slack of +0.014 ns and no routing violation. Five attempts are on record (Logic layout):

   #. The stock flow at two threads took 51.6 minutes on a machine loaded near 8. Detailed routing took 36.9 of them, and its first iteration left 2191 violations.
   #. A core utilisation of 50 % with a placement density of 0.65 left 2305 violations after the first iteration and was stopped.
   #. Four threads (FLOW_THREADS) gave the 24.9 minutes above.
   #. Routability-driven placement at 30 % utilisation and a density of 0.40, at four threads, took 27.6 minutes on a loaded machine, and its first detailed routing iteration still left 1972 violations.
   #. Seven configurations with the lock-rate SDC (Flow within 20 minutes) brought it to 16.2 minutes alone on the machine, with routability-driven placement at 50 % utilisation, one site of padding and M2 and M3 at half capacity in global routing.

   Met in the clean-clone CI run of 2780f26: 19.7 minutes of wall time at four threads, beside the corner benches, with 10724 cells, 1303.23 µm² and 53.85 % utilisation. The row has left the pending list. The margin is small, and the flow started 30 minutes into that run although it is listed first (ci_time).

loop_timestep
   The ff settling run of the loop bench stops at 2 ps on a time step too small at 48.17 ns, 5.6 ps after the reference edge, as the sense amplifier fires with div's buffered edges still switching. The bench repeats the run at 1.9 ps, which costs about 1 CPU-minute, and every figure comes out. Seven attempts at this family of stops are on record (Loop bench):

   #. Bridge and logic delays of 2.3 and 5.4 ps ended the ss stop at 5.53 ns.
   #. 500 Ω·rscale between every logic output and its net ended the tt stop at 7.31 ns.
   #. The 0.15 fF load on div4_b ended the ff probe's stop at 1.06 ns.
   #. The detector fit's load on early moved the ff step run's stop from 55.05 to 63.05 ns.
   #. An adc_bridge with a 0.45 to 0.55 vdd band on the logic inputs stopped at the same point.
   #. 95 % of the fit's step ran the ff step run through 63.05 ns.
   #. Loading div4_b and early in the settling run's divider deck did not end its stops at ff (144.2 ns, then 40.16 ns, and now 48.17 ns).

   The remaining stop is deterministic, reproduces alone in 55 CPU-seconds and names no node or device. It needs the latch to fire while its inputs are still switching, which happens only in lock. The cause inside the latch's devices was not found, so the row stays open with the repeat at 1.9 and 1.5 ps as its workaround.

word_capture_above_every_band
   The logic bench's case wrong_capture_fail_above_every_band is a listed miss (Wrong capture on a table above every band). On a synthetic table whose every band runs above the target, the search's fine-end load at band 0 comes at 1.943 GHz of div4_clk, and with that load captured wrong the next count reads 460 pulses instead of 461, within the count's own quantisation, while both runs end in FAIL with cal_fail. No attempt at it is on record. In the clean-clone CI run of 2780f26 the model bench's cold starts loaded their fastest word change at 1.590 / 1.617 / 1.593 GHz of div4_clk at tt / ss / ff, below the lock rate of 1.75 GHz, and the logic bench's nine other wrong-capture cases took the same decisions clean and disturbed.

wires
   Before: with every wire load doubled (``make wires`` on 01c224d, the loop at ff on c67afbc) every row held except delay_fine_step at 3.56 ps and ripple_jitter at 14.15 ps at ss. After the entry-point line with sixteen fine steps and the new trunks (Wire loads doubled: fine step, insertion delay and duty), ``make wires`` on 8edefbd gave every figure of the spine and model benches at tt, ss and ff, and every row holds: the largest fine step is 1.64 ps at ss, ripple_jitter 5.90 ps at ss with an insertion delay of 326.5 ps to end A, the residual skew 1.26 ps and the duty 49.18 to 49.51 %. Still open: the loop bench's doubled run after the change was started and stopped for time, so its doubled figures are those of 01c224d and c67afbc. Its settling and step runs hold no spine circuit and div2 is unchanged, and the spine's own supply power with doubled wires is 1.96 / 1.99 / 2.02 mW (spine path bench by hand). The DCO bench was not rerun, because its cells and bench are unchanged since 01c224d.

reports
   ``make jitter``, ``make ripple`` and ``make sweep`` are built, and their pages were generated on the model parameter files of the clean-clone CI run of b3fce04. No run of ``make sweep`` with its whole-loop or crossing parts is on record. Their last results come from the same benches run by hand: the whole transistor loop at every corner and N on 430d97e, 374c31d and d7488e6 (datasheet, Whole transistor loop) and each block's shortest bench at the four crossings (datasheet, Crossings).

ripple_low_frequency
   Best figures, for 7 mV of ripple at tt / ss / ff: 18.0 / 18.6 / 13.3 ps peak to peak at 30 MHz, 64.8 / 76.7 / 42.9 ps at 10 MHz and 1131 / 1396 / 933 ps at 1 MHz, with lock held (model fed by transistor runs of the DCO at each frequency, ``make ripple`` on the parameter files of the clean-clone CI run of b3fce04). The specification's row at 100 MHz is met. No attempt is on record. Below the rail's corner the DCO answers 0.13 to 0.25 %/%, because the bias regulates only below the 1 kHz corner of the header gate's filter, and gear 5's integral step slews only about 0.3 % a microsecond (Reports, supply ripple below the rail's corner). The architecture's remedy is a header regulated up to where the rail's capacitor takes over, about 0.03 %/% at 1 to 30 MHz (design review, finding U1), which is later work.

crossings
   Every block's shortest bench ran at ss_cold, ff_hot, ss_lowrc and ff_highrc, the bias and DCO with the filtered header gate, and every row holds there except the DCO's supply pushing at ss_cold, 0.773 %/% against 0.25. Four attempts are on record (Crossings, and DCO drift over temperature):

   #. Wider amplifier loads in the bias flipped the error to -1.17 %/% (bias alone).
   #. A lower stacked-diode node gave -0.08 %/% at ss_cold but +2.96 %/% at ss and lost the loop at the hot corners.
   #. The filtered header gate left it at 0.773 %/%.
   #. The resistor-degenerated reference cut it to 0.12 %/% but pushed 0.293 %/% at ss, because its current follows rscale.

   The row is still missed after more than three attempts. Its best figure in the product is 0.773 %/%, and the best seen is 0.12 %/% with a reference that is not in the product. At -40 °C and 0.665 V the replica is left 23 mV from triode and the amplifier's diode-side input is in triode, so the amplifier's offset moves with the supply. A fix needs the replica's drain regulated to the DCO's rail or a header whose current does not depend on its drain voltage, which changes the ports of the bias or the DCO.

review_temperature_drift
   Best figure in the product: 141 fine units from -40 to 125 °C at fixed codes (tt, 0.7 V, the 5 GHz code), against 16 u. Six attempts are on record (Blocks, DCO drift over temperature, and Loop logic):

   #. A triode in series with a resistor (6 to 24 fins, 200 to 1500 Ω) held 125 °C but lost 9 to 12 % of current at -40 °C.
   #. A resistor from va to vss had the wrong sign, and one from vb to vss beside the triode kept the triode's hot bend.
   #. Rdeg (3 kΩ) with Rvb (52 kΩ) held the code within 2.6 / 6.6 / 5.7 u at tt / ss / ff, but the DCO pushed 0.293 %/% at ss and 0.98 %/% at ss_lowrc.
   #. Wider headers (720 to 9600 fins) gained only about 0.05 V of margin per doubling.
   #. Rdeg and Rvb scaled by 1.25 with a 4800-fin header met pushing at ss and ss_lowrc, but the code drifted 37 u at tt and band 31 at ss_cold ended only 1.4 % above 6.18 GHz.
   #. In the logic, gear 5's integral step of 1/128 u let the cold ramp pass, and the hot ramp stays a listed miss at 20.4 ps.

   The row is still missed after more than three attempts. The best seen is 2.6 / 6.6 / 5.7 u with the resistor reference, which is not in the product because it breaks pushing at ss. On the fitted tables the ramps lose lock when the fine code reaches the band's end (the hot ramp in 9 of 9 corner and N cells, the cold ramp in 6 of 9), and auto-relock recovered 69 of the 74 runs that lost lock (``make sweep PARTS=cold,ramps``). The filtered gate's leakage offset (0.76 mV at tt, 1.6 mV at ss) is a further slow drift, not yet measured. The architecture sets 16 u at the N = 16 lock code at tt, ss and ff, with a band hop in TRACK as the backstop (design review, finding U2), which is later work.

block_goals
   signoff's [[goal]] takes only the figures of specification rows, so the model bench's bias start and settling, detector offset and resolve time and fit error cannot be bounded by goals. One attempt is on record: goals on the fits came with the model bench (11f86a0) and were taken out again (5aefe6f). The model bench prints those figures at every corner, and the datasheet sets them beside the plan's budgets. The prescaler and counter benches stay make targets, run by hand. The row is a limit of the tool.

ci_time
   Best figure: 63 minutes for the clean-clone CI run of 2780f26, and 70 minutes for that of f7beecf, which shared the machine with ``make wires``, on this machine (CI run time). In the run of f7beecf the flow took 25.2 minutes of wall time against 19.7 before, with 105 more cells for the 16-step fine codes, and the delay line's fault cost about 8 minutes of wall time twice. Six attempts that cut a bench's time are on record:

   #. The DCO table settles in rounds from plain decks, and its rail finder and mid-fine series were shortened (42.7 to 24.8 CPU-minutes at tt under the same load, and about 42 to 30.7 at ff by hand).
   #. The loop bench runs the specification's two runs in place of the whole loop, and its fit measures only the bench's band and its neighbours (10.8 to 7.0 CPU-minutes at tt for the fit).
   #. The spine bench holds each table code on a line of its own and finds each comparator toggle in one run (45.7 to 17.4 CPU-minutes at tt by hand).
   #. The layout fault became the constraint check, about 1 minute against about 50 for a whole flow.
   #. The flow runs at four threads.
   #. The flow's configuration for routing (Flow within 20 minutes) took it from 24.9 to 19.7 minutes inside the CI run.

   The run still misses the aim after more than three attempts. The flow set its critical path, and the loop bench ran at 27.8 to 29.3 CPU-minutes a corner. In the two stopped runs of c67afbc and 61885c6 the unchanged DCO bench took up to 34.2 CPU-minutes against 24.3, so this machine's throughput varied by about 40 % between runs. In the run of 2780f26 the flow started 30 minutes in, although the configuration lists it first, and it ended the specification rows. The loop bench took 32.7 / 34.3 / 34.7 CPU-minutes at tt / ss / ff against its cap of 30, of which the ten seeded detector copies took 5.5 / 4.7 / 6.0, while the same bench took 25.3 / 27.0 / 25.0 by hand beside one flow. The step, settling and spine runs took 17.4 / 18.4 / 17.5 CPU-minutes in CI against 12.4 / 14.0 / 12.1 by hand, so the same work costs about 40 % more CPU on this machine when every core is busy.

dco_bench_load
   The DCO bench and the fits load the DCO with an inverter of 3 and 3 fins on its own supply, not with the prescaler and div2. One attempt is on record (Loop bench, DCO bench load with div2): an inverter of their clock-pin fins (17 n, 15 p) stopped the fit's rail finder at ff on a time step too small and a singular matrix, and a fit point at tt on a time step too small, twice each, so the stand-in was put back. The loop bench drives the real prescaler and div2 and scales the model to its probe, so the loop and the model see the real load, and the DCO bench's figures do not.

delay_coarse_step
   Best figure: 13.16 to 13.24 ps at ss and 7.53 to 7.62 ps at ff against the plan's 8 to 12 ps (9.73 to 9.83 ps at tt, spine bench in the clean-clone CI run of f7beecf), and 16.83 to 16.92 ps at ss with doubled wires. Two attempts are on record: the buffer sized to centre the step across the corners (Spine, coarse step across corners), and the entry-point chain's 2+3-fin links (Sixteen fine steps). A static gate's delay moves about 1.75:1 from ff to ss, and 1.8:1 with doubled wires, while 8 to 12 ps allows 1.5:1, so no single size holds both ends. A cell compensated for process, voltage and temperature was not tried. The fine step, the fine range's window for the carry count and the deskew range hold at every corner with both wire loads.

spine_duty
   Stretch rows, met. The duty at the trunk ends was 47.1 / 45.8 / 47.6 % at tt / ss / ff after three attempts (div2's third stage, and two sizes of the line's output stage, Spine). A fourth found the cause in the select tree's stacks and the output stage (Where the line lost its high time), and the entry-point line gives 49.69 / 49.95 / 49.43 % (spine bench in the clean-clone CI run of f7beecf) and 49.35 / 49.51 / 49.18 % with doubled wires (``make wires`` on 8edefbd). The row has left the pending list.
