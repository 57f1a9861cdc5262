# dart-spine

dart-spine is clock-generator IP for ASAP7 LVT FinFETs at 0.7 V ±5% and -40 to 125 °C. A gear-shifted bang-bang digital PLL multiplies a 250 MHz reference to 4.0, 5.0 or 6.0 GHz (N = 16, 20, 24). Its DCO is a three-stage current-starved ring on a decoupled virtual rail, whose header current is held against the supply by a replica bias loop. The header's gate follows the loop through a 1 kHz low-pass, bypassed during start-up, so the bias's own noise stays out of the ring. The logic starts the PLL by itself: after reset it enables the bias, finds the band by a binary search of 64-cycle frequency counts, presets the fine code by interpolation, and acquires through five gears, with lock and loss-of-lock detection and an APB register block. A TSPC divider feeds a two-trunk clock spine at half the DCO rate. Each trunk is a chain of repeaters over 1 mm or 0.8 mm of wire behind a delay line of 16 coarse buffer steps and 8 switched-load fine steps. A chopped sense-amplifier comparator at the trunk ends drives a deskew controller in the logic, which runs only while the PLL reports lock, finds B's toggling code in both swap states of the comparator and holds the midpoint.

The analog blocks are hand-written SPICE subcircuits, the loop logic is synthesisable SystemVerilog, and the waveform and jitter measurements are C++ with unit tests. The closed loop is simulated on transistors in ngspice with the logic co-simulated through d_cosim and Verilator. An event-driven C++ model runs the same Verilated logic with DCO, detector and bias parameters fitted at each corner from transistor runs, for cold starts, noise and the logic's own bench.

```
 ref_in ─► 500 Ω ─┬──────────────► bbpd (sense amp, latch, retiming flop) ── early ─┐
                  │                    ▲ div, div_b                                   │
                  │                    │                                              ▼
                  │         counter /4,/5,/6 ◄── prescaler /4 ◄──┐    logic: gear-shifted PI filter,
                  │                                 div4_clk ────┼──► word crossing, sigma-delta,
                  │                                              │    lock detect, registers,
                  │     bias ─► vbp ─► dco (3-stage ring) ───────┤    deskew controller
                  │                     ▲ band[4:0], fine[9:0], dither ◄──┘    │ coarse, fine, load, swap
                  │                                              │             ▼
                  │                                div2 ◄────────┘   ┌─► delay A ─► trunk A (1 mm) ──► clk_a ─┐
                  │                                  └─► root ───────┤                                         │
                  │                                                  └─► delay B ─► trunk B (0.8 mm) ► clk_b ─┤
                  └─► ref_clk (logic)            skew_early ◄── chopped skew comparator ◄───────────────────┘
```

## Results

Each figure names the run that made it. "Transistors" means the schematic netlists of this repository simulated in ngspice with the ASAP7 models; nothing is drawn or extracted. "Model" means the C++ loop model with parameters fitted at that corner from transistor runs; its noise figures are estimates from .noise and the impulse sensitivity function, not from a noisy transient. Rows not met and parts not built stand in `signoff/pending` with their reasons.

The table's figures from `.ci/run` come from the last run that ended, on a5c959f. After it the delay line took its latch clock from its select tree with larger latch stages, the comparator bench moved to 2 GHz, the detector fit took an eleventh fine probe and the spine deck went back to the trapezoidal rule (design notes). The bench folders of the later clean-clone run of 61885c6, which did not end, gave for the changed design at tt / ss: residual trunk skew 1.48 / 1.57 ps, largest fine step 1.97 / 2.69 ps, coarse step 9.34 to 9.55 / 12.50 to 12.67 ps, duty 47.1 / 46.0 %, no bad period through the carries, start from an unpowered supply, insertion delay A 280.0 / 406.2 ps (spine bench, its ff run failed as described under Run time); at tt / ss / ff: locked 1 / 1 / 1, static phase error +1.99 / +0.51 / +1.49 ps, power 1.65 / 1.36 / 1.91 mW, model agreement 3.58 / 1.15 / 1.34 % (loop bench); ripple jitter 5.79 / 9.18 / 3.64 ps, integrated jitter 1.47 / 2.53 / 1.09 ps, cold-start lock 2.874 / 2.878 / 2.882 µs (model bench).

| figure | limit | value | corner | source | run |
|---|---|---|---|---|---|
| loop locked, typical (lock_typical) | 1 | 1 (settling run locked from cycle 24.0 of 60, 0 slips, worst 3.98 ps over the last 20 cycles; step run: one divider edge in 13 of 13 windows, 11 of 11 judged decisions moved the period the right way, drift 0.032 ps a cycle) | tt, N = 20 | settling run: behavioural DCO and dividers fitted at the corner, detector on transistors; step run: transistors; logic co-simulated in both | `.ci/run` on a clean clone of a5c959f (signoff run) |
| loop locked, every corner (lock_corners) | 1 | 1 / 1 / 1 (settling runs lock from cycle 24.0 / 24.0 / 24.0 with worst 3.98 / 3.40 / 3.15 ps; step runs pass with 11 / 11 / 12 right decisions and a drift of 0.032 / 0.113 / 0.016 ps a cycle) | tt (N = 20) / ss (N = 24) / ff (N = 16) | as above | same run |
| static phase error | ±8 ps | +1.99 / +0.51 / +1.49 ps | tt / ss / ff | settling run | same run |
| power, PLL and spine (power) | ≤ 20 mW | 1.65 mW (PLL 0.80, div2, delay lines and trunks 0.84); 1.36 mW at ss, 1.92 at ff | tt, 5.0 GHz (spine at 2.5 GHz) | transistors (step run and the spine's own run) | same run |
| model against transistors on the phase step (model_agreement) | ≤ 20% | 3.58 / 1.15 / 1.34% (first reversal at cycle 9 / 7 / 10) | tt / ss / ff | model and transistors from the step run's start | same run |
| whole transistor loop at every corner and N (`make loop`) | locked | locked with no slip in all nine: tt N = 16 / 20 / 24 (+1.44 / +1.72 / +1.16 ps, lock from cycle 24 / 26 / 28, 52.0 / 53.3 / 59.3 CPU-minutes), ss N = 16 / 24 (+0.68 / +0.91 ps, cycle 28 / 24, 51.1 / 58.4), ss N = 20 (+0.67 ps, cycle 24, 43.8, model comparison on its start 6.9 %), ff N = 16 / 20 / 24 (+1.54 / +1.76 / +1.78 ps, cycle 24 / 24 / 24, 50.6 / 54.0 / 64.4), with a worst error of 3.1 to 4.5 ps over the last 20 cycles in each; the limit-cycle parts of the model comparison print their figure or say that they could not be judged, and gate nothing | tt / ss / ff | transistors, logic co-simulated | `python3 bench/run.py loop --corner C --n N --whole`, by hand: tt and ss N = 16 and 24 and ff N = 24 on 430d97e at 2 ps, ff N = 16 and 20 on 374c31d at 95 % of the fit's step (1.9 ps), ss N = 20 on d7488e6 at 2 ps |
| cold-start lock time (cold_start_lock) | ≤ 4 µs | 2.874 / 2.878 / 2.874 µs, worst of 900 seeded starts over N = 16, 20 and 24, 0 / 0 / 0 unlocked | tt / ss / ff | model with the fitted noise estimate | `.ci/run` on a clean clone of a5c959f (signoff run) (model bench) |
| integrated jitter, 10 kHz to 125 MHz at 5.0 GHz (integrated_jitter) | ≤ 4.5 ps rms | 1.45 / 2.56 / 1.09 ps (estimates; at tt 0.85 DCO white, 0.78 DCO flicker with header and bias, 0.50 bang-bang, 0.34 sigma-delta, 0.07 detector) | tt / ss / ff | model | same run |
| loop bandwidth and jitter-transfer peak | about 10 MHz | 11.2 / 9.7 / 13.0 MHz; jitter-transfer peak 4.6 / 4.9 / 4.5 dB | tt / ss / ff | model, gear 5 at 1/32 u with Ki 1/128 u (reset values) | same run |
| ripple jitter at the spine ends, 7 mV at 100 MHz (ripple_jitter) | ≤ 12 ps pp | 5.68 / 9.07 / 3.87 ps (DCO share 1.48 / 0.83 / 1.54, spine share 5.54 / 9.02 / 3.54 ps; the whole record with the loop's own limit cycle and sigma-delta pattern reads 8.9 / 12.9 / 7.9 ps) | tt / ss / ff | model fed by transistor runs of the DCO and the spine; noise off | same run |
| phase excursion, 7 mV supply step with a 100 ns edge | lock holds | 24.6 / 53.0 / 15.8 ps, lock held 1 / 1 / 1 | tt / ss / ff | model | same run |
| residual trunk skew after deskew, worst of nominal and 10 mismatch seeds (trunk_skew) | ≤ 6 ps | 1.16 / 1.57 / 0.72 ps | tt / ss / ff | deskew RTL in the model on transistor delay tables and comparator offsets | `.ci/run` on a clean clone of a5c959f (signoff run) (spine bench) |
| largest fine step of the delay lines (delay_fine_step) | ≤ 3 ps (2 ps plan) | 1.85 / 2.51 / 1.38 ps | tt / ss / ff | transistors | same run |
| coarse step of the delay lines | 8 to 12 ps (plan) | 9.37 to 9.49 / 12.51 to 12.67 / 7.29 to 7.34 ps | tt / ss / ff | transistors | same run |
| fine range over a coarse step | ≥ 1.3 (plan) | 1.48 / 1.55 / 1.44 | tt / ss / ff | transistors | same run |
| deskew range of line B | ≥ 100 ps (plan, with doubled wires) | 155.3 / 208.0 / 120.3 ps with normal wires | tt / ss / ff | transistors | same run |
| trunks' own skew at equal codes (A − B) | | +22.3 / +34.1 / +14.6 ps | tt / ss / ff | transistors | same run |
| skew comparator offset, swap 0 / swap 1, no mismatch | | -0.20 / +0.24, -0.56 / +0.72, +0.11 / -0.03 ps | tt / ss / ff | transistors | same run |
| comparator residual after chopping, worst of 10 seeds | 1.5 ps (3 sigma, plan) | 0.18 / 0.17 / 0.09 ps | tt / ss / ff | transistors, σ ΔVt = 30 mV / √nfin | same run |
| duty at the trunk ends (stretch) | 50 ± 2% | 47.1 / 45.8 / 47.6% | tt / ss / ff | transistors | same run |
| run through the controller's carries at 3 GHz | no runt, no period short by more than a fine step | 0 / 0 / 0 bad pulses; shortest period 331.5 / 330.8 / 331.9 ps against 333.3, shortest pulse 156.3 / 155.4 / 157.0 ps | tt / ss / ff | transistors | same run |
| start from an unpowered supply, line A and trunk A | clock and first load | started 1 / 1 / 1; first clock at the trunk end 0.251 / 0.272 / 0.230 ns; the first load moved the line by +80.8 / +108.1 / +62.6 ps | tt / ss / ff | transistors, supply ramp, no .ic on the latches | same run |
| spine insertion delay, A and B, and swing at the trunk ends | | 279 and 257 / 404 and 370 / 199 and 185 ps; swing 102.2 / 101.3 / 102.2% of the supply | tt / ss / ff | transistors | same run |
| div2 duty over each corner's DCO range | 50 ± 1% (plan) | 49.8 to 50.2% | tt / ss / ff | transistors | `python3 bench/run.py spine_path --corner C` by hand, before the line's output stage grew |
| every specification row with every wire load doubled (`make wires`) | rows held | every figure at every corner; every row holds except delay_fine_step at ss (3.56 ps against 3) and ripple_jitter at ss (14.15 ps against 12); table under "Wire loads doubled" | tt / ss / ff | transistors, and the model fed by transistor runs | `make wires` on 01c224d, the loop at ff by hand on c67afbc |
| DCO noise, ring and bank white period jitter per cycle | | 62.4 / 90.7 / 54.3 fs (estimate) | tt / ss / ff | .noise and impulse sensitivity on transistors | `python3 bench/run.py noise --corner C` on the filtered bias |
| DCO phase noise at 1 MHz: ring flicker / ring white / header and bias / total | | -101.9 / -93.1 / -91.8 / -89.2 dBc/Hz at tt, total -86.1 at ss and -90.6 at ff (estimates) | tt / ss / ff | same | same |
| integrated jitter at every N (`make jitter`) | ≤ 4.5 ps rms at 5.0 GHz | 1.20 / 1.41 / 1.37 ps at tt, 2.48 / 2.22 / 2.16 ps at ss, 1.13 / 1.12 / 1.15 ps at ff for N = 16 / 20 / 24 (estimates) | tt / ss / ff | model | `make jitter` on the parameter files of the clean-clone CI run of b3fce04 (page `doc/jitter.rst`) |
| ripple jitter against ripple frequency, 7 mV (`make ripple`) | 12 ps pp at 100 MHz | 1131 / 1396 / 933 ps at 1 MHz, 64.8 / 76.7 / 42.9 ps at 10 MHz, 18.0 / 18.6 / 13.3 ps at 30 MHz, 6.36 / 10.05 / 3.95 ps at 100 MHz, 5.49 / 8.95 / 3.39 ps at 500 MHz, lock held in every run | tt / ss / ff | model fed by transistor runs of the DCO's supply response at each frequency | `make ripple` on the same parameter files (page `doc/ripple.rst`) |
| cold starts, 3000 a corner (`make sweep`) | ≤ 4 µs | worst 2.874 / 2.890 / 2.882 µs, none unlocked | tt / ss / ff | model | `make sweep PARTS=cold,ramps` on the same parameter files (page `doc/sweep.rst`) |
| temperature ramps on the fitted tables (`make sweep`) | lock holds | the ramp to 125 °C lost lock in every corner and N (first at -3.5 to -7.3 % of frequency), the ramp to -40 °C in 6 of 9; auto-relock recovered 69 of the 74 runs that lost lock | tt / ss / ff | model | same |
| logic bench failures (logic_bench) | 0 | 0 of 27 cases, 1 listed miss (the temperature ramp to 125 °C at the measured drift reached a 20.4 ps phase error against 20) | none | model on synthetic tables | `.ci/run` on a clean clone of a5c959f (signoff run) (logic bench) |
| unknown output bits after reset (logic_reset) | 0 | 0 | none | Icarus | same |
| logic setup slack (logic_setup_slack) | ≥ 0 | -0.065 ns, worst of slow and fast | slow and fast Liberty, 5% derate | the logic's routed layout, OpenSTA in the stock flow | `.ci/run` on a clean clone of a5c959f (signoff run) (flow bench) |
| logic hold slack (logic_hold_slack) | ≥ 0 | +0.014 ns, worst of slow and fast | same | same | same |
| routing violations after detailed routing (logic_route) | 0 | 0 | | same | same |
| logic layout | | 10618 cells, 1279 µm² of cells, 43.7% utilisation; 24.9 minutes of wall time | | same | same |
| model speed | ≥ 10^6 reference cycles a minute | 6.8 to 7.3 × 10^6 | | model | `dart_model bench` |
| DCO lowest frequency | ≤ 3.88 GHz | 3.037 / 2.459 / 3.302 GHz | tt / ss / ff | transistors | `.ci/run` on a clean clone of a5c959f (signoff run) (dco bench) |
| DCO highest frequency | ≥ 6.18 GHz | 8.883 / 6.796 / 10.328 GHz | tt / ss / ff | transistors | same |
| DCO band overlap | ≥ 3% | 5.74 / 6.62 / 5.40% | tt / ss / ff | transistors | same |
| DCO supply pushing | ≤ 0.25 %/% | 0.029 / 0.050 / 0.016 %/% | tt / ss / ff | transistors | same |
| DCO pushing, 7 mV at 100 MHz | 0.15 %/% (budget) | 0.043 / 0.015 / 0.052 %/% | tt / ss / ff | transistors | same |
| DCO and bias power at 5 GHz | 1.8 mW (budget) | 0.79 / 0.50 / 1.06 mW | tt / ss / ff | transistors | same |
| DCO drift at fixed codes, -40 to 125 °C | ≤ 16 fine units (plan) | 141 u at the 5 GHz code (+5.4% at -40 °C, -15.6% at 125 °C); a resistor reference held 2.6 / 6.6 / 5.7 u at tt / ss / ff but pushed 0.293 %/% at ss, so it is not in the product | tt, 0.7 V | transistors | `python3 bench/run.py drift`; the resistor reference on copies of the bias |
| DCO fit error (model bench) | 0.17% (one fine unit) | 0.051 / 0.046 / 0.045% fitted, 0.34 / 0.34 / 0.35% with each point left out | tt / ss / ff | fit of transistor runs | `.ci/run` on a clean clone of a5c959f (signoff run) (model bench) |
| bias settling from power-up | < 192 ns (RESET) | 57.8 / 122.5 / 27.6 ns | tt / ss / ff | transistors | same |
| detector offset, counter-driven | ≤ 3 ps (budget) | +1.49 / +0.68 / +1.75 ps | tt / ss / ff | transistors | same |
| detector resolve time near balance (model bench) | < 50 ps at ss (budget) | 42.6 / 72.0 / 33.4 ps, each within its own fitted distance of the balance; 32.4 / 42.4 / 25.4 ps at 1 ps from balance in the detector bench | tt / ss / ff | transistors | same run; `python3 bench/run.py bbpd --corner C` |
| prescaler top frequency | ≥ 1.1 × top band | ≥ 18 GHz (top of the ladder) | tt / ss / ff | transistors | `python3 bench/run.py prescaler --corner C` |
| counter top frequency | ≥ 2.8 GHz | ≥ 11 GHz (top of the ladder) | tt / ss / ff | transistors | `python3 bench/run.py counter --corner C` |

The detector offset of the model bench comes from the real counter driving div and div_b. It predicts the settling run's mean phase error within 0.31 ps at every corner (+1.49 against +1.66 ps, +0.68 against +0.37 ps, +1.75 against +1.94 ps), and the whole transistor loop's within 0.3 ps at tt and ss in the earlier runs (+1.25 and +0.38 ps). The older detector bench, driven by ideal edges through 500 Ω, gives -0.16 ps.

### Wire loads doubled

`make wires` reran every bench of a specification row at every corner with every local wire capacitance doubled (wscale = 2): the DCO, loop, model and spine benches on the content of 01c224d, and the loop bench at ff again by hand on c67afbc with an 18-cycle step run, because its 13-cycle run ended before the first reversal that the model comparison stops at (`BENCH_WSCALE=2 python3 bench/run.py loop --corner ff --cycles 18`; `make wires` now passes `--cycles 18` itself). In these runs the spine deck (the path, power and insertion-delay runs of the spine, loop and model benches) still used the gear method, which it no longer does, because gear stopped at ff with normal wires (design notes); the trapezoidal rule ran the spine bench's path deck with doubled wires at tt, ss and ff by hand, but `make wires` was not run again. The normal-wire figures are those of `.ci/run` on a clean clone of a5c959f, the last run that ended, before the delay line's latch stages changed (the later figures for the changed design are listed above the results table). Every figure came out at every corner. Every row holds with doubled wires except two at ss: the largest fine step of the delay lines, 3.56 ps against 3, because the doubled capacitance of the switched load nodes is what sets the step, and the ripple jitter at the spine ends, 14.15 ps against 12, because the spine's insertion delay grows to 630 ps at end A. Both stand in the pending list (`wires`). Sources are as in the results table: transistors for the DCO, loop and spine rows, the model fed by transistor runs for the jitter, ripple and lock-time rows.

| row | limit | corner | normal wires | margin | doubled wires | margin |
|---|---|---|---|---|---|---|
| dco_low_end | ≤ 3.88 | tt | 3.037 | +0.843 | 3.035 | +0.845 |
| dco_low_end | ≤ 3.88 | ss | 2.459 | +1.42 | 2.458 | +1.42 |
| dco_low_end | ≤ 3.88 | ff | 3.302 | +0.578 | 3.3 | +0.58 |
| dco_high_end | ≥ 6.18 | tt | 8.883 | +2.7 | 8.865 | +2.69 |
| dco_high_end | ≥ 6.18 | ss | 6.796 | +0.616 | 6.781 | +0.601 |
| dco_high_end | ≥ 6.18 | ff | 10.33 | +4.15 | 10.31 | +4.13 |
| dco_band_overlap | ≥ 3 | tt | 5.735 | +2.74 | 5.727 | +2.73 |
| dco_band_overlap | ≥ 3 | ss | 6.624 | +3.62 | 6.603 | +3.6 |
| dco_band_overlap | ≥ 3 | ff | 5.397 | +2.4 | 5.383 | +2.38 |
| dco_supply_pushing | ≤ 0.25 | tt | 0.02853 | +0.221 | 0.03111 | +0.219 |
| dco_supply_pushing | ≤ 0.25 | ss | 0.05049 | +0.2 | 0.05467 | +0.195 |
| dco_supply_pushing | ≤ 0.25 | ff | 0.01587 | +0.234 | 0.01066 | +0.239 |
| trunk_skew | ≤ 6 | tt | 1.159 | +4.84 | 0.1684 | +5.83 |
| trunk_skew | ≤ 6 | ss | 1.574 | +4.43 | 2.35 | +3.65 |
| trunk_skew | ≤ 6 | ff | 0.7177 | +5.28 | 1.509 | +4.49 |
| delay_fine_step | ≤ 3 | tt | 1.849 | +1.15 | 2.527 | +0.473 |
| delay_fine_step | ≤ 3 | ss | 2.511 | +0.489 | 3.556 | -0.556 |
| delay_fine_step | ≤ 3 | ff | 1.384 | +1.62 | 1.89 | +1.11 |
| spine_duty_low (stretch) | ≥ 48 | tt | 47.1 | -0.898 | 45.29 | -2.71 |
| spine_duty_low (stretch) | ≥ 48 | ss | 45.79 | -2.21 | 42.48 | -5.52 |
| spine_duty_low (stretch) | ≥ 48 | ff | 47.63 | -0.366 | 46.45 | -1.55 |
| spine_duty_high (stretch) | ≤ 52 | tt | 47.1 | +4.9 | 45.29 | +6.71 |
| spine_duty_high (stretch) | ≤ 52 | ss | 45.79 | +6.21 | 42.48 | +9.52 |
| spine_duty_high (stretch) | ≤ 52 | ff | 47.63 | +4.37 | 46.45 | +5.55 |
| integrated_jitter | ≤ 4.5 | tt | 1.445 | +3.05 | 1.426 | +3.07 |
| integrated_jitter | ≤ 4.5 | ss | 2.561 | +1.94 | 2.199 | +2.3 |
| integrated_jitter | ≤ 4.5 | ff | 1.089 | +3.41 | 1.273 | +3.23 |
| integrated_jitter_stretch (stretch) | ≤ 3.5 | tt | 1.445 | +2.05 | 1.426 | +2.07 |
| integrated_jitter_stretch (stretch) | ≤ 3.5 | ss | 2.561 | +0.939 | 2.199 | +1.3 |
| integrated_jitter_stretch (stretch) | ≤ 3.5 | ff | 1.089 | +2.41 | 1.273 | +2.23 |
| ripple_jitter | ≤ 12 | tt | 5.684 | +6.32 | 8.658 | +3.34 |
| ripple_jitter | ≤ 12 | ss | 9.074 | +2.93 | 14.15 | -2.15 |
| ripple_jitter | ≤ 12 | ff | 3.871 | +8.13 | 5.161 | +6.84 |
| cold_start_lock | ≤ 4 | tt | 2.874 | +1.13 | 2.874 | +1.13 |
| cold_start_lock | ≤ 4 | ss | 2.878 | +1.12 | 2.878 | +1.12 |
| cold_start_lock | ≤ 4 | ff | 2.874 | +1.13 | 2.886 | +1.11 |
| lock_typical | ≥ 1 | tt | 1 | +0 | 1 | +0 |
| lock_corners | ≥ 1 | tt | 1 | +0 | 1 | +0 |
| lock_corners | ≥ 1 | ss | 1 | +0 | 1 | +0 |
| lock_corners | ≥ 1 | ff | 1 | +0 | 1 | +0 |
| static_phase_error | -8 to 8 | tt | 1.991 | +6.01 | 2.495 | +5.5 |
| static_phase_error | -8 to 8 | ss | 0.506 | +7.49 | 0.39 | +7.61 |
| static_phase_error | -8 to 8 | ff | 1.491 | +6.51 | 2.454 | +5.55 |
| model_agreement | ≤ 20 | tt | 3.579 | +16.4 | 3.335 | +16.7 |
| model_agreement | ≤ 20 | ss | 1.149 | +18.9 | 5.995 | +14 |
| model_agreement | ≤ 20 | ff | 1.337 | +18.7 | 0.6036 | +19.4 |
| power | ≤ 20 | tt | 1.646 | +18.4 | 2.233 | +17.8 |

The spine bench's other figures with doubled wires, at tt / ss / ff: residual skew 0.17 / 2.35 / 1.51 ps; coarse step 12.68 to 12.86 / 17.30 to 17.49 / 9.57 to 9.72 ps; deskew range 211.0 / 288.0 / 159.1 ps; no bad period through the carries at 3 GHz (shortest period 330.6 / 329.5 / 331.3 ps); the line started from an unpowered supply at every corner, with the first clock at the trunk end at 0.285 / 0.326 / 0.253 ns; swing at the trunk ends 101.2 / 100.4 / 101.6% of the supply; insertion delay A and B 419.6 and 382.0 / 630.3 and 570.7 / 285.2 and 261.9 ps. The loop locked at every corner from cycle 24 with no slip, and its power at tt was 2.23 mW. The model's cold starts locked within 2.874 / 2.878 / 2.886 µs.

### Crossings

Each block's shortest bench was run once by hand at the crossings of `bench/crossings.toml` (transistors, `python3 bench/run.py NAME --corner C`). The bias and DCO rows are with the filtered header gate, except where marked.

| bench | ss_cold | ff_hot | ss_lowrc | ff_highrc |
|---|---|---|---|---|
| bias settling after en / bypass opens | 89.1 / 230 ns | 53.5 / 103 ns | 81.7 / 104 ns | 41.5 / 224 ns |
| bias header-current pushing | 1.04 %/% | 0.046 %/% | -0.017 %/% | -0.021 %/% |
| bias gate offset (vbp above vbr) | 0.58 mV | 0.70 mV | 1.06 mV | 0.30 mV |
| dco fmin / fmax / overlap | 3.08 / 7.75 GHz / 5.24% | 2.59 / 8.46 GHz / 6.80% | 2.47 / 6.82 GHz / 6.63% | 3.30 / 10.33 GHz / 5.40% |
| dco pushing (limit 0.25 %/%) | 0.773 %/% (missed) | 0.035 %/% | 0.010 %/% | 0.019 %/% |
| prescaler top frequency | ≥ 18 GHz | ≥ 18 GHz | ≥ 18 GHz | ≥ 18 GHz |
| counter top frequency | ≥ 11 GHz | ≥ 11 GHz | ≥ 11 GHz | ≥ 11 GHz |
| detector offset / resolve | +0.73 / 38.7 ps | -0.99 / 31.5 ps | -0.29 / 42.4 ps | -0.33 / 25.4 ps |

The DCO misses its pushing row at ss_cold because the bias replica sits near triode there (design notes). The only reference found that mends it makes the current follow rscale and breaks pushing at ss, so it is not in the product.

### Run time

Two later `.ci/run`s on clean clones, after the delay line's latch clock and stages changed, did not end green, and both were stopped by hand once a failure was certain. The run of c67afbc stopped the spine deck at ff on a time step too small (spine, loop and model benches), and the run of 61885c6 failed the spine bench's run through the carries at ff on its 0.2 ps tolerance for a settled delay (design notes). Both were slower than the run of a5c959f below: the DCO bench, whose circuits and bench had not changed, took 26.9 / 24.8 / 29.3 and 31.4 / 28.6 / 34.2 CPU-minutes at tt / ss / ff against 21.4 / 19.9 / 24.3, the loop bench 31.7 / 32.5 / - and 35.0 / 38.9 / 35.7 against its cap of 30, the model bench 24.5 / 22.8 / 27.6 in the second against its cap of 24, and the spine bench 19.4 / 17.9 / - and 22.4 / 20.8 / - against 24. In the run of 61885c6 the flow started 37 minutes in. A run on 5b502cd, with both failures mended, had not ended when this was written.

The last `.ci/run` (clean clone of a5c959f, empty HOME, shared/ beside it, 8 cores, this machine) took 4271 s (71 minutes): about 4 minutes to build and pass the 31 unit tests, 3112 s for the specification's rows and 910 s for the four faults, with SIGNOFF OPEN (18 of 19 specification items passed, logic_setup_slack open; 4 of 4 faults caught). The plan's budget is 80 minutes and the specification aims at 30, which the run misses. Every bench but the flow had ended 44 minutes into the run. The flow, started 31 minutes in when a slot freed, took 24.9 minutes of wall time at four threads and ended at 56 minutes, so it was the critical path. The four faults then took 15 minutes, most of them the spine bench's fault rerunning the spine bench at every corner. Runs by hand (`make wires` and a trial of the flow) shared the machine at a lower priority during the run. CPU time of each bench inside that run:

| bench | CPU-minutes at tt / ss / ff | cap on this machine |
|---|---|---|
| dco | 21.4 / 19.9 / 24.3 | 40 |
| loop | 27.8 / 29.3 / 29.0 (DCO fit 6.9 / 7.1 / 7.7, probe with the settling run's start beside it 5.7 / 9.8 / 6.2, step, settling and spine runs 15.2 / 12.4 / 15.1) | 30 |
| model | 17.6 / 16.2 / 20.9 (fits 12.5 / 11.6 / 17.0) | 24 |
| spine | 16.2 / 14.9 / 18.4 | 24 |
| logic | under 1, no corner | 2 |
| flow | 24.9 minutes of wall time at four threads, no corner | 20 minutes of wall time (plan) |

## Getting started

Both commands install nothing; `.ci/run` lists what a fresh machine needs (CMake, a C++17 compiler, Python 3.11 with numpy, Verilator 5 and ngspice 45 with OSDI and d_cosim) and the ASAP7 kit under `$PDK_ROOT`.

```
make loop          # the whole PLL on transistors at the typical corner, N = 20, for 60 reference cycles
make test          # unit tests of the measurements, the loop logic and the model
```

`make all` also builds the loop model, `build/bin/dart_model`, whose modes (`cold`, `jitter`, `step`, `supply-step`, `ripple`, `compare`, `deskew`, `bench`, `logic`) are listed when it is run without arguments. `python3 bench/run.py model --corner ss` fits its parameters at a corner and runs it, and `python3 bench/run.py logic` runs the logic bench and the Icarus reset test.

`make loop CORNER=ss N=24` runs another corner and ratio; N must be 16, 20 or 24 and the corner tt, ss, ff or one of the crossings in `bench/crossings.toml`. `make blocks CORNER=tt` runs every block bench at one corner, and `make spine CORNER=tt` the spine bench: the delay line's steps, the comparator's offsets over 10 mismatch seeds, the deskew controller on both through the model, a run through the controller's carries at 3 GHz, and a start of line A and trunk A from an unpowered supply that checks the first clock at the trunk end and the first load. `make wires` reruns every bench of a specification row at every corner with every wire load doubled (wscale = 2) and prints each figure and its margin beside those of the last `make signoff`. `make flow` runs the logic through the stock OpenROAD flow at the slow and fast corners and prints the worst slack and the routing violations. `make jitter`, `make ripple` and `make sweep` write the reports `doc/jitter.rst`, `doc/ripple.rst` and `doc/sweep.rst` from the model parameters of the last `make signoff` (or of `RUN=FOLDER`): the random jitter by source at every corner and N, the ripple jitter against ripple frequency with the DCO's supply response measured at each frequency on transistors, and the longer runs (3000 cold starts a corner, the temperature ramps, the whole transistor loop at every corner and N, and the crossings).

The loop bench that sign-off runs (`python3 bench/run.py loop`, tt at N = 20, ss at N = 24, ff at N = 16) takes the specification's two runs in place of the whole loop. After a DCO fit of the bench's band and its two neighbours (the band placed by one run of mid fine at bands 0, 16 and 31) and one probe with the codes held, a settling run co-simulates the logic with the DCO and dividers behavioural, fitted at the corner (the DCO's periods at every fine code of the bench's band and its dither unit, the dividers' delays and edges from a transistor run), and the detector on transistors. It starts in ACQUIRE at gear 3 with a 15 ps phase error and runs 60 reference cycles, and gives locked and the static phase error over the last 20. A step run has every block on transistors, starts in TRACK at gear 3 at the probe's code with a 50 ps phase step, and runs 13 cycles. It must show one divider edge in every reference window, a DCO period moved towards a smaller error at every decision, and a drift below 0.3 ps a cycle with the codes held. locked is 1 only when both runs pass. The model runs from the step run's start, and model_error_pct is its mean distance from the transistors' phase error, as a share of the step, up to one cycle past the transistors' first reversal. The settling run and the step run write the registers of the bench's own start (KI codes 11, 9, 3, 6, 5, a gear-5 step of 1/8 u, 4 cycles a gear, a lock window of 16 and a threshold of 4; the step run holds gear 3 with 255 cycles a gear), and the model's other runs use the reset values.

## Registers

The loop logic (`pll_top`) is configured through an APB3 slave in the ref_clk domain, with the product values at reset. The register map, the start and lock sequence and the deskew controller's operation are described in the datasheet, sections Registers and Operation.

## Sign-off

The project is signed off by `signoff`, a tool installed on the machine that this project needs and does not contain. `signoff run signoff/dart_spine.toml` runs the benches that the locked rows name (the DCO, loop, model, spine and logic benches and the flow) at the typical, slow and fast corners of the locked limits and judges each figure. It then plants four faults in copies of the project: a register left without reset (caught by the reset test), the bias start-up device left out (the model bench then stops after the bias runs, and cold_start_lock has no figure), fine loads of 4 fins in the delay line (the fine step at ss rises above 3 ps), and the clock periods of the logic's SDC written in ns where ASAP7 takes ps (caught by the flow's constraint check, `make flow-check`, which reads the synthesised netlist and the SDC in OpenSTA and compares the clocks and crossing exceptions with the design's, without placing or routing). The other block benches are run with `make blocks`. Only a run whose last line is `SIGNOFF PASS` is signed off. Rows not met yet and parts not built yet are listed with their reasons in `signoff/pending`, which CI prints.

## Tree

| folder | contents |
|---|---|
| `spice/` | one subcircuit per analog block: dco, bias, prescaler, counter, bbpd, div2, delay_line, trunk_a, trunk_b, wire, skew_cmp |
| `rtl/` | loop logic in SystemVerilog (`pll_top` with its registers, `pll_core`), and `build.mk` for its tests, reset test and co-simulation library |
| `model/` | event-driven C++ loop model around the Verilated logic, with the logic bench and the generator of its synthetic tables |
| `bench/` | the bench script (`run.py`), one module per bench, the behavioural DCO and divider models of the settling run, the co-simulation wrapper |
| `meas/` | C++ measurements (edges, periods, cycle means, duty, delay, ratio, phase error, tone, time interval error and integrated jitter) and the `measure` command |
| `tests/` | RTL unit tests, the reset test, bench unit tests, fault patches; inputs written by tests go to `tests/cases/` |
| `doc/` | datasheet, design review table, design notes, plots and the scripts in `doc/plots/` that draw them from a named bench run (they need matplotlib, which CI does not use) |
| `signoff/` | sign-off configuration, copy of the locked limits, pending list |
