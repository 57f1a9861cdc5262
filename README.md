# dart-spine

dart-spine is clock-generator IP for ASAP7 LVT FinFETs at 0.7 V ±5% and -40 to 125 °C. A gear-shifted bang-bang digital PLL multiplies a 250 MHz reference to 4.0, 5.0 or 6.0 GHz (N = 16, 20, 24), and a TSPC divider feeds a two-trunk clock spine at half that rate. The DCO is a three-stage current-starved ring on a decoupled virtual rail, whose header current is held against the supply by a replica bias loop through a 1 kHz low-pass. The loop logic starts the PLL by itself from `rst_n` release with the supply in range: it enables the bias, finds the band by a binary search of frequency counts, presets the fine code and acquires through five gears, with lock and loss-of-lock detection and an APB register block. Each trunk is driven through an entry-point delay line of 16 coarse and 16 fine steps, and a chopped comparator at the trunk ends drives a deskew controller that runs only while the PLL reports lock.

The analog blocks are hand-written SPICE subcircuits simulated in ngspice with the ASAP7 models. Nothing is drawn or extracted. The loop logic is synthesisable SystemVerilog, co-simulated with the transistors through d_cosim and Verilator, and an event-driven C++ model runs the same Verilated logic with DCO, detector and bias parameters fitted at each corner from transistor runs. Pins, registers, operation and every characteristic are given in `doc/datasheet.rst`, and the failures met and the open rows in `doc/design_notes.rst`.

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

The table has one line for each row of the specification's limits (`signoff/dart_spine.limits.toml`). "Transistors" means the schematic netlists of this repository in ngspice. "Model fed by transistor runs" means the C++ loop model with its parameters fitted at that corner, and its jitter is an estimate from .noise and the impulse sensitivity function, not from a noisy transient. The loop rows come from a settling run, whose DCO and dividers are behavioural models fitted at the corner while the detector is on transistors, and from a step run with every block on transistors. The static phase error adds to the settling run's mean the largest offset change of ten detector copies with seeded mismatch. The spine's skew is the deskew RTL run in the model on the spine's transistor delay tables and comparator offsets. The worst margin is the distance to the nearer limit at the worst corner, and a stretch row gates nothing. Rows not met and parts not built stand in `signoff/pending` with their reasons.

The figures come from the clean-clone CI run of f7beecf with an empty HOME on this machine (8 cores), which ended SIGNOFF PASS in 70 minutes (4190 s) with 4 of 4 faults caught, while `make wires` shared the machine at a lower priority. Later commits change only documents and the pending list. `make results RUN_NAME="clean-clone CI run of COMMIT"` prints this table from the figures of the last `make signoff`.

| row | limit | tt | ss | ff | worst margin | source | run |
|---|---|---|---|---|---|---|---|
| dco_low_end | ≤ 3.88 GHz | 3.037 | 2.459 | 3.302 | +0.5781 (ff) | transistors | clean-clone CI run of f7beecf |
| dco_high_end | ≥ 6.18 GHz | 8.883 | 6.796 | 10.33 | +0.6156 (ss) | transistors | clean-clone CI run of f7beecf |
| dco_band_overlap | ≥ 3 % | 5.735 | 6.624 | 5.397 | +2.397 (ff) | transistors | clean-clone CI run of f7beecf |
| dco_supply_pushing | ≤ 0.25 %/% | 0.02853 | 0.05049 | 0.01587 | +0.1995 (ss) | transistors | clean-clone CI run of f7beecf |
| trunk_skew | ≤ 6 ps | 0.5531 | 0.1889 | 0.4782 | +5.447 (tt) | transistors, deskew in the model | clean-clone CI run of f7beecf |
| delay_fine_step | ≤ 3 ps | 1.015 | 1.324 | 0.7935 | +1.676 (ss) | transistors, deskew in the model | clean-clone CI run of f7beecf |
| spine_duty_low (stretch) | ≥ 48 % | 49.69 | 49.95 | 49.43 | +1.434 (ff) | transistors, deskew in the model | clean-clone CI run of f7beecf |
| spine_duty_high (stretch) | ≤ 52 % | 49.69 | 49.95 | 49.43 | +2.046 (ss) | transistors, deskew in the model | clean-clone CI run of f7beecf |
| integrated_jitter | ≤ 4.5 ps rms | 1.478 | 2.575 | 1.084 | +1.925 (ss) | model fed by transistor runs | clean-clone CI run of f7beecf |
| integrated_jitter_stretch (stretch) | ≤ 3.5 ps rms | 1.478 | 2.575 | 1.084 | +0.9246 (ss) | model fed by transistor runs | clean-clone CI run of f7beecf |
| ripple_jitter | ≤ 12 ps pp | 3.098 | 4.37 | 2.272 | +7.63 (ss) | model fed by transistor runs | clean-clone CI run of f7beecf |
| cold_start_lock | ≤ 4 µs | 2.874 | 2.878 | 2.882 | +1.118 (ff) | model fed by transistor runs | clean-clone CI run of f7beecf |
| lock_typical | ≥ 1 | 1 |  |  | +0 | transistors, fitted DCO in the settling run | clean-clone CI run of f7beecf |
| lock_corners | ≥ 1 | 1 | 1 | 1 | +0 (tt) | transistors, fitted DCO in the settling run | clean-clone CI run of f7beecf |
| static_phase_error | -8 to 8 ps | 3.498 | 2.511 | 2.505 | +4.502 (tt) | transistors, fitted DCO in the settling run | clean-clone CI run of f7beecf |
| model_agreement | ≤ 20 % | 3.579 | 1.149 | 1.337 | +16.42 (tt) | transistors, fitted DCO in the settling run | clean-clone CI run of f7beecf |
| power | ≤ 20 mW | 2.176 |  |  | +17.82 | transistors, fitted DCO in the settling run | clean-clone CI run of f7beecf |
| logic_bench | ≤ 0 | 0 |  |  | +0 | logic simulation | clean-clone CI run of f7beecf |
| logic_reset | ≤ 0 | 0 |  |  | +0 | logic simulation | clean-clone CI run of f7beecf |
| logic_setup_slack | ≥ 0 | 0.01523 |  |  | +0.01523 | routed layout, OpenSTA | clean-clone CI run of f7beecf |
| logic_hold_slack | ≥ 0 | 0.01361 |  |  | +0.01361 | routed layout, OpenSTA | clean-clone CI run of f7beecf |
| logic_route | ≤ 0 | 0 |  |  | +0 | routed layout, OpenSTA | clean-clone CI run of f7beecf |

### Wire loads doubled

`make wires` reran the spine and model benches at tt, ss and ff with every local wire capacitance and every trunk wire doubled (wscale = 2) on 8edefbd, beside the normal figures of the clean-clone CI run of 8edefbd (the same figures as that of f7beecf, whose only change was the Makefile's run folders). Every row of those benches holds. The table gives each row at its worst corner with doubled wires, with both figures and margins, and the datasheet gives every corner.

| row | corner | normal wires | margin | doubled wires | margin |
|---|---|---|---|---|---|
| trunk_skew | ss | 0.1889 | +5.811 | 1.259 | +4.741 |
| delay_fine_step | ss | 1.324 | +1.676 | 1.64 | +1.36 |
| spine_duty_low (stretch) | ff | 49.43 | +1.434 | 49.18 | +1.182 |
| spine_duty_high (stretch) | ss | 49.95 | +2.046 | 49.51 | +2.491 |
| integrated_jitter | ss | 2.575 | +1.925 | 2.241 | +2.259 |
| integrated_jitter_stretch (stretch) | ss | 2.575 | +0.9246 | 2.241 | +1.259 |
| ripple_jitter | ss | 4.37 | +7.63 | 5.896 | +6.104 |
| cold_start_lock | ff | 2.882 | +1.118 | 2.886 | +1.114 |

The insertion delay from div2's input to each trunk end, and its change for 1 % of supply, at tt / ss / ff (transistors). Before is line A at 4/0 with the tapped line and 48-fin trunks (model bench in the clean-clone CI run of 2780f26, and the spine path bench by hand on f235be4 with doubled wires, whose run at 1.01 vdd stopped at ff). After is the entry-point line at 0/0 with 190-fin trunks (model bench in the clean-clone CI run of f7beecf, and with `make wires` on 8edefbd).

| wires | end A before, ps | end A after, ps | end B before, ps | end B after, ps | end A before, %/% | end A after, %/% |
|---|---|---|---|---|---|---|
| normal | 280.0 / 406.2 / 199.1 | 176.8 / 238.5 / 135.2 | 257.8 / 372.1 / 184.7 | 158.4 / 214.1 / 121.0 | 1.01 / 1.07 / 0.86 | 0.78 / 0.86 / 0.63 |
| doubled | 417.4 / 628.6 / 282.6 | 233.6 / 326.5 / 170.4 | 379.9 / 569.0 / 259.3 | 208.3 / 291.5 / 152.1 | 1.05 / 1.07 / none | 0.82 / 0.87 / 0.71 |

The DCO bench, whose cells and bench are unchanged since 01c224d, and the loop bench were not rerun. The loop bench's doubled run was started and stopped for time. Its settling and step runs hold no spine circuit, and its doubled figures from 01c224d and c67afbc stand (lock at every corner, static phase error within 2.5 ps, model agreement within 6.0 %). The spine's supply power with doubled wires is 1.96 / 1.99 / 2.02 mW at tt / ss / ff (spine path bench by hand on 8edefbd), so the power row stays far inside 20 mW. The pending list's `wires` row says so.

### Crossings

Each block's shortest bench was run once by hand at the crossings of `bench/crossings.toml` (transistors, `python3 bench/run.py NAME --corner C`), the bias and DCO with the filtered header gate. The table gives each figure at its worst crossing against the specification's limit or the plan's budget (plan).

| row | limit | worst figure | margin | crossing |
|---|---|---|---|---|
| dco_low_end | ≤ 3.88 GHz | 3.30 GHz | +0.58 | ff_highrc |
| dco_high_end | ≥ 6.18 GHz | 6.82 GHz | +0.64 | ss_lowrc |
| dco_band_overlap | ≥ 3 % | 5.24 % | +2.24 | ss_cold |
| dco_supply_pushing | ≤ 0.25 %/% | 0.773 %/% | -0.523 | ss_cold |
| bias settling after enable | < 192 ns (plan) | 89.1 ns | +102.9 | ss_cold |
| detector offset | ≤ 3 ps (plan) | -0.99 ps | +2.01 | ff_hot |
| detector resolve time | < 50 ps (plan) | 42.4 ps | +7.6 | ss_lowrc |
| prescaler top frequency | ≥ 1.1 × top band (11.4 GHz) | ≥ 18 GHz | ≥ +6.6 | every crossing |
| counter top frequency | ≥ 2.8 GHz | ≥ 11 GHz | ≥ +8.2 | every crossing |

The DCO misses its pushing row at ss_cold because the bias replica sits near triode there. The only reference found that mends it makes the current follow rscale and breaks pushing at ss, so it is not in the product (`signoff/pending`, `crossings`).

## Getting started

The project needs CMake, a C++17 compiler, Python 3.11 with numpy, Verilator 5, Icarus Verilog, ngspice 45 with OSDI and d_cosim, and the ASAP7 kit under `$PDK_ROOT`. `.ci/run` installs what is missing from the distribution's packages, but Debian's ngspice package (44.2 in trixie) is older, so ngspice 45 must be built where it is missing. From a clean clone:

```
make -j4 all     # measurements, loop model and co-simulation library, under build/
make -j4 test    # RTL tests, and unit tests of the measurements, the model and the bench scripts
```

| target | runs |
|---|---|
| `make loop CORNER=ss N=24` | the whole PLL on transistors for 60 reference cycles (tt and N = 20 by default, about 50 CPU-minutes) |
| `make blocks CORNER=tt` | every block bench at one corner or crossing |
| `make spine CORNER=tt` | the spine bench: delay line steps, comparator offsets over 10 seeds, deskew, carries and start from an unpowered supply |
| `make -j6 delay-steps` | the delay line's held-code steps at tt, ss and ff with normal and doubled wires, failed by a fine step over the delay_fine_step row's limit |
| `make flow`, `make flow-check` | the logic through the stock OpenROAD flow, or only its constraints on the synthesised netlist |
| `make signoff` | the sign-off below |
| `make wires` | every bench of a specification row with doubled wire loads, beside the last `make signoff` |
| `make results RUN_NAME="..."` | the results table above, from the last `make signoff` or `RUN=FOLDER` |
| `make jitter`, `make ripple`, `make sweep` | the pages `doc/jitter.rst`, `doc/ripple.rst` and `doc/sweep.rst` on the model parameters of the last `make signoff` or `RUN=FOLDER`, with `RUN_NAME` |

`build/bin/dart_model` lists its modes when it is run without arguments, and `python3 bench/run.py NAME --corner C` runs one bench.

## Sign-off

The project is signed off by `signoff`, a tool that the project needs and does not contain, installed on the machine. `signoff run signoff/dart_spine.toml` runs the DCO, loop, model and spine benches at the typical, slow and fast corners of the locked limits, and the logic bench and the flow once, and judges each figure. It then plants four faults in copies of the project, each of which must be caught:

| fault | caught by |
|---|---|
| a register left without reset | the Icarus reset test (logic_reset) |
| the bias start-up device left out | the model bench, which stops after the bias runs, so cold_start_lock has no figure |
| the delay line's fine-node driver at half its fins | the line's own steps bench (`make -j6 delay-steps`, tt, ss and ff with normal and doubled wires), whose fine step passes the delay_fine_step row's 3 ps at ss with doubled wires |
| the SDC's clock periods written in ns where ASAP7 takes ps | `make flow-check`, which compares the clocks and crossing exceptions in OpenSTA with the design's |

The last line of a run is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, and `SIGNOFF FAIL` that something else failed. CI (`.ci/run`) builds, runs the unit tests and the sign-off of every configuration, and prints the pending list.

## Tree

| folder | contents |
|---|---|
| `spice/` | one subcircuit per analog block: dco, bias, prescaler, counter, bbpd, div2, delay_line, trunk_a, trunk_b, wire, skew_cmp |
| `rtl/` | loop logic in SystemVerilog (`pll_top` with its registers, `pll_core`), and `build.mk` for its tests, reset test and co-simulation library |
| `model/` | event-driven C++ loop model around the Verilated logic, with the logic bench and the generator of its synthetic tables |
| `bench/` | the bench script (`run.py`), one module per bench, the behavioural DCO and divider models of the settling run, the co-simulation wrapper, the report and results scripts |
| `meas/` | C++ measurements (edges, periods, cycle means, duty, delay, ratio, phase error, tone, time interval error and integrated jitter) and the `measure` command |
| `tests/` | RTL unit tests, the reset test, bench unit tests, fault patches; inputs written by tests go to `tests/cases/` |
| `doc/` | datasheet, design review table, design notes, generated report pages, plots and the scripts in `doc/plots/` that draw them from a named run (they need matplotlib, which CI does not use) |
| `signoff/` | sign-off configuration, copy of the locked limits, pending list |
