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
     - DCO bench rows ``dco_low_end`` and ``dco_high_end`` at tt, ss and ff (met by hand, and run in CI); prescaler bench ``fmax_ghz`` at tt, ss and ff (at least 18 GHz, run by hand; the bench carries no locked row, so CI does not run it); DCO crossing runs (not yet run).
   * - 2
     - With cal_fail decided at mid fine, a target that band 0 or 31 reaches only near a fine end is declared out of range, although the loop could lock there.
     - high
     - At band 0 or 31 the search takes one more count at the fine end, sets cal_fail only when the target is still beyond it, and otherwise presets fine by interpolating the two counts.
     - Logic bench cases for a target just inside and just beyond the end band (not yet run: band search not built).
   * - 3
     - With a 64-cycle lock window the loop bench cannot see the lock flag within a run that fits the CPU budget.
     - high
     - Lock window, lock threshold and minimum gear counts are registers. The loop bench sets a 16-cycle window, a threshold of 4 and 8 cycles a gear, and runs 60 reference cycles.
     - Loop bench ``lock_typical`` through the window registers: met at tt on transistors, the lock flag rising at cycle 37 of 60 (run by hand with ``make loop CORNER=tt N=20`` and in CI). RTL unit test of both window settings (run in ``make test``).
   * - 4
     - A gear that shifts at an arbitrary cycle hands the next gear a frequency error larger than its proportional step, so lock is late or lost.
     - high
     - A gear shifts only after its minimum count and when the last 16 decisions sum within ±4; the integral is then loaded with the mean of its last 8 values.
     - RTL unit tests of the shift rule and the integral load (run in ``make test``). The latency is 1.25 to 1.37 reference cycles in the RTL unit test. The 60-cycle loop bench needed larger integral steps than the starting table, now registers, as recorded in the design notes. Model cold starts are not yet run (model not built).
   * - 5
     - A 7 mV supply step drives the decision sum over the loss threshold, so lock drops and the band search sweeps the system clock.
     - high
     - Past the loss threshold the loop falls back to gear 3 with lock held; lock drops only when the fine code sits at an end for 64 cycles or the frequency monitor is off by more than 2 counts.
     - Model supply-step case and logic bench cases (not yet run: loss handling not built).
   * - 6
     - The skew comparator's systematic aperture offset (up to 3 ps, the same sign on every seed) breaks the 6 ps skew budget.
     - medium
     - The comparator is chopped by matched muxes on alternate 16-decision windows.
     - Spine bench over 10 seeds (not yet run: spine not built). See also case S1.
   * - 7
     - The benches rerun the DCO sweep nine times with long settling, far over the CI budget.
     - high
     - Loop and model benches fit from reduced sets, rails and bias are preset with .ic, points run in parallel, and each bench's CPU time is recorded.
     - CPU time per bench in the README's results table (recorded from the runs named there).
   * - 8
     - The sigma-delta's share and a gear-5 step below the ring's random walk push integrated jitter towards the limit.
     - medium
     - The sigma-delta share is budgeted at 0.5 ps, and the gear-5 step is chosen in the model from the fitted DCO noise.
     - Model ``jitter_ps`` at every corner (not yet run: model not built).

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
     - Not built yet. The rule is part of the deskew controller's description and the case is listed in ``signoff/pending``.
   * - S2
     - No bench starts the bias from the unpowered state, so a reference that never leaves its zero-current state passes every row.
     - The bias bench starts bias and DCO from zero supply and zero current without presets and fails when the DCO does not oscillate. Its settling time is to feed the model's cold start.
     - Bias bench ``start_ok`` and ``settle_ns``: starts at tt, ss, ff, ss_cold and ff_hot, settling in 40, 93, 18, 62 and 43 ns (run by hand; the bench carries no locked row, so CI does not run it). The model part is not built.
   * - S3
     - Ripple jitter computed from static pushing misses the 100 MHz response, where the replica loop is too slow to help.
     - The DCO bench measures the frequency modulation for 7 mV at 100 MHz on the supply with the real bias connected.
     - DCO bench ``pushing_ac_pct``: 0.066, 0.029 and 0.059 %/% at tt, ss and ff against 0.031, 0.060 and 0.019 %/% static (signoff run in the clean-clone CI run). Its use in the model is not built.
   * - S4
     - Short DCO runs end before the virtual rail settles, so band ends and pushing read wrong.
     - Each DCO point presets the rail and reruns until the cycle-averaged rail voltage stops drifting, and fails when it still drifts.
     - DCO bench, every point, at tt, ss and ff (run by hand, and in CI).
   * - S5
     - Delay codes reach the running spine clock unqualified, so a carry can produce a short cycle or a runt pulse.
     - The delay line gets a load toggle synchronised to its own clock, and a transistor run switches codes through coarse carries at 3 GHz.
     - Not built yet; listed in ``signoff/pending``.
   * - S6
     - Warming from -40 to 125 °C in lock can drive the fine code to its end, drop lock and rerun the band search on the live clock.
     - Bound the drift of a fixed code over temperature by the remaining fine range, or step the band in lock with a compensating fine step; a temperature-ramp case in the model.
     - Not built yet; listed in ``signoff/pending``.
