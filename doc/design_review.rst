Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the specification and the architecture. They worked concrete cases by hand and in small phase-domain models, not in circuit simulation. Every finding below was accepted, the plan was changed, and no requirement was eased. A second reading of the plan added the cases in the second table, which were likewise found on paper.

The last column names the test or run that covers each finding and says whether it has been run. "Not yet run" means the part is not built and the finding stands as a rule in its description and a row in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 3.2 to 8.0 GHz range at typical, shifted by the usual ±25% over process, misses 3.88 GHz at ff and 6.18 GHz at ss, so the band search fails at ff with N = 16 and at ss with N = 24.
     - high
     - The range is at least 2.9:1 at typical, with its ends placed from the measured shift of the first-cut DCO at ss, ff and the crossings. The prescaler counts to 1.1 times the top band at every corner.
     - DCO bench rows ``dco_low_end`` and ``dco_high_end`` at tt, ss and ff (met by hand, and run in CI); prescaler bench ``fmax_ghz`` at tt, ss and ff (at least 18 GHz, run by hand; the bench carries no locked row, so CI does not run it); DCO bench at the crossings ss_cold, ff_hot, ss_lowrc and ff_highrc (run by hand; lowest frequency 2.47 to 3.30 GHz and highest 6.82 to 10.33 GHz, datasheet, Crossings).
   * - 2
     - With cal_fail decided at mid fine, a target that band 0 or 31 reaches only near a fine end is declared out of range, although the loop could lock there.
     - high
     - At band 0 or 31 the search takes one more count at the fine end, sets cal_fail only when the target is still beyond it, and otherwise presets fine by interpolating the two counts.
     - Logic bench cases ``end_low`` and ``end_high`` (lock) and ``beyond`` (FAIL with cal_fail), and the Verilator band-search test, run in CI (``python3 bench/run.py logic``, ``make test``). Model cold starts (900 a corner over N = 16, 20 and 24) lock within 2.87 to 2.92 µs at tt, ss and ff with the fitted noise of the filtered bias (model bench by hand, and in CI).
   * - 3
     - With a 64-cycle lock window the loop bench cannot see the lock flag within a run that fits the CPU budget.
     - high
     - Lock window, lock threshold and minimum gear counts are registers. The loop bench sets a 16-cycle window, a threshold of 4 and 8 cycles a gear, and runs 60 reference cycles.
     - Loop bench ``lock_typical`` through the window registers: met at tt on transistors, the lock flag rising at cycle 37 of 60 (run by hand with ``make loop CORNER=tt N=20`` and in CI). RTL unit test of both window settings (run in ``make test``).
   * - 4
     - A gear that shifts at an arbitrary cycle hands the next gear a frequency error larger than its proportional step, so lock is late or lost.
     - high
     - A gear shifts only after its minimum count and when the last 16 decisions sum within ±4; the integral is then loaded with the mean of its last 8 values.
     - RTL unit tests of the shift rule and the integral load (run in ``make test``). The latency is 1.25 to 1.37 reference cycles in the RTL unit test. The product minimum of 40 cycles a gear was chosen from 900 model cold starts on each synthetic table (worst 3.36 µs over seeds 1 to 3, no unlocked start). With the noise estimate of the filtered bias the worst model cold start is 2.87 to 2.92 µs at tt, ss and ff, with no unlocked start in 900 (model bench).
   * - 5
     - A 7 mV supply step drives the decision sum over the loss threshold, so lock drops and the band search sweeps the system clock.
     - high
     - Past the loss threshold the loop falls back to gear 3 with lock held; lock drops only when the fine code sits at an end for 64 cycles or the frequency monitor is off by more than 2 counts.
     - Loss rules in the RTL with Verilator tests (``tb_loss``); logic bench cases for both loss conditions and ±7 mV supply steps (run in CI); model bench ``step_lock_held`` and ``step_excursion_ps`` at every corner (24.6, 53.0 and 15.8 ps with lock held at tt, ss and ff in the clean-clone CI run of a5c959f, model with the fitted noise).
   * - 6
     - The skew comparator's systematic aperture offset (up to 3 ps, the same sign on every seed) breaks the 6 ps skew budget.
     - medium
     - The comparator is chopped by matched muxes on alternate 16-decision windows.
     - Skew comparator bench (``python3 bench/run.py skew_cmp``) and spine bench at tt, ss and ff over 10 seeds with the comparator's mismatch: with chopping the worst residual is 0.18, 0.17 and 0.09 ps, and the deskew controller on the measured tables leaves at most 1.16, 1.57 and 0.72 ps of skew at tt, ss and ff (clean-clone CI run of a5c959f). Row ``trunk_skew``.
   * - 7
     - The benches rerun the DCO sweep nine times with long settling, far over the CI budget.
     - high
     - Loop and model benches fit from reduced sets, rails and bias are preset with .ic, points run in parallel, and each bench's CPU time is recorded.
     - CPU time per bench in the design notes (CI run time), recorded inside the clean-clone CI run of a5c959f.
   * - 8
     - The sigma-delta's share and a gear-5 step below the ring's random walk push integrated jitter towards the limit.
     - medium
     - The sigma-delta share is budgeted at 0.5 ps, and the gear-5 step is chosen in the model from the fitted DCO noise.
     - Model ``jitter_ps`` and its shares at every corner. With the bias noise that dominated the first estimate the figure was 48.7 ps at tt. With the filtered header gate and a gear-5 step of 1/8 u it was 1.14, 1.34 and 1.20 ps at tt, ss and ff, with a loop bandwidth of 40 to 43 MHz. The product now resets gear 5 to 1/32 u with a 1/128 u integral step, chosen in the model for 7 to 14 MHz at every corner: the bandwidth is 10.9, 9.6 and 13.0 MHz and the integrated jitter 1.42, 2.23 and 1.11 ps at tt, ss and ff (estimates, model jitter run on each corner's fitted parameters).

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 30 28

   * - #
     - Failing case
     - Fix or rule
     - Status
   * - S1
     - A sign-only comparator turns its offset into a dead zone under chopping. With an 8 ps raw offset and 7 ps of skew, both windows agree with the offset, the pair sums to zero and B's code never moves.
     - Find B's toggling code separately in each swap state and load the midpoint. The spine bench must run this controller on the raw offset of each swap state.
     - Deskew controller (``rtl/pll_deskew.sv``) with Verilator tests of unequal offsets in both orders (``tb_deskew``); the spine bench runs the controller through the model on each seed's two measured offsets (seed 6 at tt: -4.11 / +4.22 ps, residual skew 1.01 ps).
   * - S2
     - No bench starts the bias from the unpowered state, so a reference that never leaves its zero-current state passes every row.
     - The bias bench starts bias and DCO from zero supply and zero current without presets and fails when the DCO does not oscillate. Its settling time is to feed the model's cold start.
     - Bias bench ``start_ok`` and ``settle_ns``: starts at tt, ss, ff, ss_cold and ff_hot, settling in 40, 93, 18, 62 and 43 ns before the filtered header gate, and 57.8 ns at tt and 53.5 ns at ff_hot with it (run by hand; the bench carries no locked row, so CI does not run it). The model bench repeats the start from the unpowered state at every corner and feeds the settling time to the model's cold start. With the start-up device removed the bias does not start, the bias bench fails at tt, and the model's cold start fails; this is the sign-off fault ``bias_startup_missing`` on ``cold_start_lock``.
   * - S3
     - Ripple jitter computed from static pushing misses the 100 MHz response, where the replica loop is too slow to help.
     - The DCO bench measures the frequency modulation for 7 mV at 100 MHz on the supply with the real bias connected.
     - DCO bench ``pushing_ac_pct``: 0.066, 0.029 and 0.059 %/% at tt, ss and ff against 0.031, 0.060 and 0.019 %/% static (signoff run in the clean-clone CI run). With the filtered header gate it is 0.043 %/% at tt (DCO bench by hand). The model bench measures it again with the real bias at every corner and the model applies it to supply steps; its use for ripple at the spine ends waits for the spine.
   * - S4
     - Short DCO runs end before the virtual rail settles, so band ends and pushing read wrong.
     - Each DCO point presets the rail and reruns until the cycle-averaged rail voltage stops drifting, and fails when it still drifts.
     - DCO bench, every point, at tt, ss and ff (run by hand, and in CI).
   * - S5
     - Delay codes reach the running spine clock unqualified, so a carry can produce a short cycle or a runt pulse.
     - The delay line gets a load toggle synchronised to its own clock, and a transistor run switches codes through coarse carries at 3 GHz.
     - The delay line synchronises the load toggle to its own clock and changes the code while its output is low. The spine bench's transistor run at 3 GHz steps B through the controller's carries (7/8 to 8/3 and 8/0 to 7/5) and checks every period and pulse at the line output and the trunk end: no runt and no bad period at tt, ss and ff (delay line bench by hand, and the spine bench).
   * - S6
     - Warming from -40 to 125 °C in lock can drive the fine code to its end, drop lock and rerun the band search on the live clock.
     - Bound the drift of a fixed code over temperature by the remaining fine range, or step the band in lock with a compensating fine step; a temperature-ramp case in the model.
     - Drift measured at fixed codes (``python3 bench/run.py drift``, tt, 0.7 V, transistors): 141 fine units from -40 to 125 °C at the 5 GHz code, against 16 u left after the search, so the rule is not met. The logic bench's temperature ramps now run the measured drift from 25 °C in 40 µs: the cold one (+5.4 %) holds lock and phase, and the hot one (-15.6 %) reached a 20.4 ps phase error against 20 at the 1/32 u gear-5 step and stands as a listed miss. A resistor-degenerated reference held the code within 2.6, 6.6 and 5.7 u at tt, ss and ff, but its rscale spread took the DCO's pushing at ss to 0.293 %/% (DCO bench by hand), so it is not in the product; the attempts are in the design notes. Listed in ``signoff/pending``.

Findings on revision 2
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The 60-cycle loop bench cannot show lock by cycle 40 from a slewing start, and the sequencer would spend 456 cycles in RESET and SEARCH before any gear.
     - high
     - A start register (state, gear, preset word) whose reset value is the normal start, and the bench's start and gains chosen for lock by about cycle 32 with the preset off by the fit's error.
     - Start register in the RTL with a Verilator test (``tb_start``) and the reset test. Bench gains chosen on the behavioural loop with the preset 0.1 u off both ways (29 runs, lock at cycles 24 to 30). Transistor loop: lock from cycle 24 at tt (N = 20) and ff (N = 16), run by hand. The model's check of the old bench start (``bench_start_window_16``) stays a listed miss.
   * - R2
     - ACQUIRE could leave only by reaching gear 5, so a write of N or a frequency jump could leave the loop railed in gear 3 with lock high.
     - high
     - Loss rules in ACQUIRE and TRACK alike, a cycle limit on ACQUIRE, a write of N restarting the search, and the proportional step limited near a fine end.
     - Verilator tests ``tb_loss`` and ``tb_start``; logic bench cases for N written mid-search, jumps 0 to 48 cycles after lock, and jumps in gears 1 and 4 with and without auto-relock (run in CI).
   * - R3
     - A cycle-by-cycle model comparison after 8 cycles of slew measures where each limit cycle settles, not the model's quality.
     - medium
     - Replaced by the phase-step rule of T1, because the limit-cycle parts (9.5 % at tt with a 1.9 ps step, 62.6 % with 1.6 ps) moved between 8 and 100 % for 10 ppm of the model's frequency, which no fit resolves. model_error_pct is now the mean model error from the step to one cycle past the transistors' first reversal, as a share of the step.
     - The model's ``compare`` mode with unit tests (known answer, wrong sign, short and garbled series). In the clean-clone CI run of b3fce04 the loop bench read 20.7, 24.7 and 1.8 % at tt, ss and ff, because the model's periods were scaled at the target while the probe held the nearest whole code. With the scale taken at the probe's code, the model on that run's own transistor series reads 4.05, 2.65 and 1.15 % (by hand, model and transistors). Resolvability by hand on the tt series: ±10 ppm of the model's frequency moves the figure by 0.26 points and ±0.5 ps of the start by -0.64 and +0.82 points (design notes).
   * - R4
     - A ±4 dead band in deskew tracking walks B back to one swap state's toggle code.
     - medium
     - Hold B at the midpoint and rerun the two-state search only when both swap states agree in sign.
     - ``tb_deskew`` holds B while the two states disagree and reruns on agreement; logic bench case ``deskew_offset_4ps`` (+4 / -3.5 ps) holds B for 12 windows with the skew within 3 ps; the spine bench judges the worst skew over at least 10 windows after convergence for every seed.
   * - R5
     - An in-lock band step with a fine preset from 64-cycle counts is 1.5 to 2.3 u off, 48 to 74 times gear 5's step of 1/32 u.
     - medium
     - The fine bank is sized for the measured drift; a band step in lock is a relock from gear 2 with lock low.
     - The measured drift is 141 u against 16 u, and the resistor reference that held it broke pushing at ss (see S6), so neither remedy is in place yet; listed in ``signoff/pending``.

Findings on revision 3
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A ten-cycle transistor run at gear 5 cannot show the loop's response, because its step reaches the DCO only through the sigma-delta and is smaller than the detector offset and the rail's drift.
     - high
     - The transistor step run starts in TRACK at gear 3 (Kp = 1 u, integer code changes) with a 50 ps phase step, and the rail and bias preset from the probe's last values.
     - Loop bench step run in the clean-clone CI run of a5c959f (transistors, 13 cycles, tt, ss and ff): one divider rise in every window, and 11, 11 and 12 of 11, 11 and 12 judged decisions moved the DCO period the right way. With the preset codes held in reset until 18 ns the drift with the codes held is 0.032, 0.113 and 0.016 ps a cycle against 0.3 (it was 0.83 ps at tt with a 2 ns release, design notes). The model from the same start is within 3.58, 1.15 and 1.34% of the transistors' phase error up to one cycle past their first reversal (``model_agreement``).
   * - T2
     - Eight fine steps are longer than a coarse step, so a carry from fine 8 to fine 0 steps the delay back by 4 to 8 ps and the midpoint of the two toggle codes can load up to 7.7 ps of skew at ss.
     - medium
     - After a carry the controller restarts fine at the carry count k (register, reset 3 with eight fine steps, 6 with sixteen) and takes the midpoint on positions along B's path, in which a carry moves by one.
     - ``tb_deskew`` steps B through carries in both directions on 16-step tables (``make test``, finding U3). With the 16-step entry-point line the spine bench's transistor run through the controller's carries at 3 GHz (7/15 to 7/16 to 8/6 and 8/1 to 8/0 to 7/10, the moves of k = 6) shows no runt and no period short by more than the carry's own move and a fine step at tt, ss and ff with normal and with doubled wires, and its worst residual skew over nominal and 10 mismatch seeds is 0.55 / 0.19 / 0.48 ps at tt / ss / ff (clean-clone CI run of f7beecf) and 0.65 / 1.26 / 0.47 ps with doubled wires (``make wires`` on 8edefbd), transistor tables with the deskew RTL in the model.
   * - T3
     - With caps of 20, 15, 15 and 15 CPU-minutes, CI holds 18 runs of at least 15 minutes, so three must share a core and no schedule ends under 45 minutes.
     - medium
     - The benches that the faults rerun are capped at 24 CPU-minutes a corner on the landing machine (dco 40, loop 30), and each bench's CPU is measured inside a full CI run.
     - Clean-clone CI run of a5c959f on this machine (design notes, CI run time): 71 minutes in all, 52 of them in the specification's rows and 15 in the four faults. Per corner (tt / ss / ff) the dco bench took 21.4 / 19.9 / 24.3 CPU-minutes, the model bench 17.6 / 16.2 / 20.9, the spine bench 16.2 / 14.9 / 18.4 and the loop bench 27.8 / 29.3 / 29.0, each within its cap. The flow, at about 24.9 minutes of wall time, is now the longest run (pending list).

Findings on revision 4
----------------------

Revision 4 followed the first complete build. One reviewer with only the specification and the plan worked its cases by hand from the plan's figures and those of the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - With 0.1 %/% of pushing from DC to 100 MHz, 7 mV (1.05 % of 0.665 V) moves the frequency by 0.105 %, and a 10 MHz ripple then swings the DCO's phase by 33 ps pp, which the loop cannot reduce near its own bandwidth (about 42 ps with its peak). A lower jitter-transfer peak needs Ki near 1/512 u, whose slew of 0.08 % a microsecond is eight times short of the 0.66 % a microsecond that 1 MHz needs. An insertion delay of 450 ps gives 9.5 to 10.1 ps, over the spine's 9 ps share.
     - high
     - The header is regulated up to where the rail's capacitor takes over, about 0.03 %/% at 1 to 30 MHz. The ripple targets are 12 ps pp from 30 to 500 MHz and 25 ps pp from 1 to 10 MHz, the peak is lowered only together with the supply rejection, and the insertion delay is at most 420 ps at ss with doubled wires.
     - The insertion delay from div2's input to end A is 326.5 ps at ss with doubled wires (233.6 / 170.4 ps at tt / ff), and 238.5 ps with normal wires, against 628.6 and 406.2 ps before, and it moves 0.87 % for 1 % of supply there (model bench with ``make wires`` on 8edefbd, and the clean-clone CI run of f7beecf, transistors). The spine's share of ripple jitter at 100 MHz is 5.97 ps at ss with doubled wires, within its 9 ps, and ripple_jitter is 4.37 / 5.90 ps at ss with normal / doubled wires. Later work, not yet run: ``make ripple`` at 1, 3, 10, 30, 100 and 500 MHz with doubled wires, and the DCO bench's pushing at 1, 10 and 30 MHz. Those figures stand in ``signoff/pending`` (``ripple_low_frequency``).
   * - U2
     - A drift target of 16 u at the 5 GHz code is about 20 u at N = 16, because the fine unit is a fixed step of period (0.155 % at 5 GHz, 0.124 % at 4 GHz) while the drift is the same share of frequency at every code. With one count of preset error (3.1 u at N = 16) about 19.5 u are left, so the fine code reaches its end. A band hop from gear 3 with lock held is 1.5 to 2.3 u off and walks the phase by 3.4 to 8.8 ps a cycle for 32 to 83 cycles.
     - high
     - The drift target is set at the N = 16 lock code and measured at the lock codes of N = 16, 20 and 24, with the header gate's leakage offset counted. A hop, if one is needed, follows R5: a relock from gear 2 with lock low and deskew frozen.
     - Later work, not yet run: the drift bench at the three lock codes at tt, ss and ff, the ramps of ``make sweep`` at N = 16, and a logic bench case with a hop once one is built. Today's drift stands in ``signoff/pending`` (``review_temperature_drift``).
   * - U3
     - With 16 fine steps spanning R coarse steps, a carry from fine 16 to the carry count k = 3 moves the delay by C(1 − 13R/16), which is -0.17C to -0.29C for R = 1.44 to 1.59 and about -5 ps at ss with doubled wires. B's positions then step back at every carry, and the two-state midpoint loads several ps of skew (T2 again).
     - medium
     - k is placed near n + 1 − n/R (6 for 16 steps), with R held in the window that one k serves at every corner and wire load, or k is taken from the measured table.
     - ``tb_deskew`` (Verilator, ``make test``) carries B in both directions on 16-step tables with R = 1.3, 1.44 and 1.6 at k = 5, 6 and 7: every carry lands on its fine count, B never moves backwards, and a carry moves B by 1.31, 1.11 and 1.00 fine steps, with a worst residual of 1.15, 0.94 and 0.50 fine steps (the first a listed miss against one step, within the (1 + m)/2 bound that the bench checks). With the reset k = 6, R = 1.3 moves 2.31 steps and R = 1.6 none (listed misses). The line has 16 fine steps with R from 1.41 to 1.48 at tt, ss and ff with normal and doubled wires (held-code bench by hand), inside the window of 1.33 to 1.6 that k = 6 serves. The spine bench at ss with doubled wires (by hand on 8edefbd) ran the carries 7/16 to 8/6 and 8/0 to 7/10 at 3 GHz with no bad period (the carries moved the line +2.03 and -1.20 ps), and its worst residual skew over nominal and 10 seeds was 1.26 ps.
   * - U4
     - A load flag formed inside the falling-edge flop's stage still drives the rising-edge fine and fraction registers from a falling-edge flop in half a period, which the crossing rule forbids. The toggle taken one edge later adds up to 1 ns at N = 16 and takes the latency to about 1.5 to 1.62 cycles, past the 1.5 cycles on which finding 4 fitted the gear table.
     - medium
     - Only two ways hold: the toggle one edge later with the gear table and the bench's Ki refitted at N = 16's latency, or a constraint at the lock rate with a case showing that a word captured wrong during SEARCH never reaches a count or the preset. The second is taken. The load and word paths of the crossing are constrained at div4_clk 1.75 GHz (571.4 ps), because the word changes only at the lock rate, and the crossing's latency is unchanged.
     - Covered in the clean-clone CI run of 2780f26: the flow bench's setup slack with the lock-rate constraint (+0.021 ns at slow, +0.126 ns at fast, hold +0.011 ns, no routing violation), the logic bench's ten cases of a word captured wrong above the lock rate (the same decisions in nine, and a one-pulse count change on the table above every band, a listed miss), and the model bench's fastest div4_clk rate at which a word change was loaded over 900 cold starts (1.590 / 1.617 / 1.593 GHz at tt / ss / ff, against 1.75).
   * - U5
     - Ten detector seeds, each searched for its own offset in about 14 ngspice runs, add 5 to 40 CPU-minutes to a loop bench that already takes 27.8 to 38.9 against its cap of 30.
     - medium
     - Ten seeded detector copies in one deck are driven by one staircase of ref-to-div delay, and each copy's toggle is read from the same run. phase_error_ps becomes the settling run's mean plus the worst seed's offset change, with both signs judged.
     - Covered in the clean-clone CI run of 2780f26: the loop bench at tt, ss and ff gave a static phase error of +3.498 / +2.511 / +2.505 ps with the ten copies, which cost 5.5 / 4.7 / 6.0 CPU-minutes. The bench took 32.7 / 34.3 / 34.7 CPU-minutes in all against its cap of 30 (25.3 / 27.0 / 25.0 by hand), so the cap is not held inside a loaded CI run.
