# dart-spine

dart-spine is clock-generator IP for ASAP7 LVT FinFETs at 0.7 V ±5% and -40 to 125 °C. A gear-shifted bang-bang digital PLL multiplies a 250 MHz reference to 4.0, 5.0 or 6.0 GHz (N = 16, 20, 24). Its DCO is a three-stage current-starved ring on a decoupled virtual rail, whose header current is held against the supply by a replica bias loop. A two-trunk clock spine at half the DCO rate, deskewed by its own bang-bang loop, is planned and not built yet.

The analog blocks are hand-written SPICE subcircuits, the loop logic is synthesisable SystemVerilog, and the waveform measurements are C++ with unit tests. The closed loop is simulated on transistors in ngspice with the logic co-simulated through d_cosim and Verilator.

```
 ref_in ─► 500 Ω ─┬──────────────► bbpd (sense amp, latch, retiming flop) ── early ─┐
                  │                    ▲ div, div_b                                   │
                  │                    │                                              ▼
                  │         counter /4,/5,/6 ◄── prescaler /4 ◄──┐    logic: gear-shifted PI filter,
                  │                                 div4_clk ────┼──► word crossing, sigma-delta,
                  │                                              │    lock detect, registers
                  │     bias ─► vbp ─► dco (3-stage ring) ───────┘        │
                  │                     ▲ band[4:0], fine[9:0], dither ◄──┘
                  └─► ref_clk (logic)
```

## Results

Figures from the runs named in the last column. "Transistors" means the schematic netlists of this repository simulated in ngspice with the ASAP7 models; nothing is drawn or extracted. Figures not listed here are not measured yet and stand in `signoff/pending`.

| figure | limit | value | corner | source | run |
|---|---|---|---|---|---|
| loop locked (lock_typical) | 1 | 1 (lock flag from cycle 37 of 60, no slip, worst error 4.0 ps over the last 20 cycles) | tt, N = 20 | transistors, logic co-simulated | `make loop CORNER=tt N=20`, and `signoff run` in `.ci/run` |
| loop at the other corners (lock_corners) | 1 | 0 at ss (N = 24: lock flag only from cycle 54, error 1.04 ps mean, 3.5 ps worst); no value at ff (N = 16: ngspice stops at 208 ns) | ss / ff | transistors | `signoff run` in `.ci/run` |
| static phase error | ±8 ps | +1.80 ps at tt, +1.04 ps at ss, none at ff | tt / ss / ff | transistors | same runs |
| PLL power (spine not built) | 20 mW with the spine | 0.80 mW | tt, 5.0 GHz | transistors | same run |
| loop deck transistors | ≤ 400 | 320 | | netlist | same run |
| DCO lowest frequency | ≤ 3.88 GHz | 3.037 / 2.459 / 3.302 GHz | tt / ss / ff | transistors | `signoff run` in `.ci/run` on a clean clone |
| DCO highest frequency | ≥ 6.18 GHz | 8.887 / 6.799 / 10.332 GHz | tt / ss / ff | transistors | same |
| DCO band overlap | ≥ 3% | 5.73 / 6.60 / 5.39% | tt / ss / ff | transistors | same |
| DCO supply pushing | ≤ 0.25 %/% | 0.031 / 0.060 / 0.019 %/% | tt / ss / ff | transistors | same |
| DCO pushing, 7 mV at 100 MHz | 0.15 %/% (budget) | 0.066 / 0.029 / 0.059 %/% | tt / ss / ff | transistors | same |
| DCO and bias power at 5 GHz | 1.8 mW (budget) | 0.79 / 0.50 / 1.06 mW | tt / ss / ff | transistors | same |
| bias settling from power-up | < 150 ns | 40.1 / 93.2 / 17.5 ns | tt / ss / ff | transistors | `python3 bench/run.py bias --corner C` |
| bias header-current pushing | | 0.037 / 0.072 / -0.021 %/% | tt / ss / ff | transistors | same |
| prescaler top frequency | ≥ 1.1 × top band | ≥ 18 GHz (top of the ladder) | tt / ss / ff | transistors | `python3 bench/run.py prescaler --corner C` |
| counter top frequency | ≥ 2.8 GHz | ≥ 11 GHz (top of the ladder) | tt / ss / ff | transistors | `python3 bench/run.py counter --corner C` |
| detector aperture offset | ≤ 3 ps (budget) | -0.16 / -0.30 / -0.32 ps | tt / ss / ff | transistors | `python3 bench/run.py bbpd --corner C` |
| detector resolve time | < 50 ps at ss (budget) | 32.4 / 42.4 / 25.4 ps | tt / ss / ff | transistors | same |

The whole of `.ci/run` took 2862 s (47.7 minutes) on a clean clone on 8 cores, against the plan's 60. CPU time of each bench at tt / ss / ff, as run by hand with `python3 bench/run.py NAME --corner C` while the machine was shared:

| bench | CPU time | wall time |
|---|---|---|
| dco | 27.7 / 19.4 / 38.3 CPU-minutes at tt / ss / ff (ss and ff with a 4 µV drift limit, tt with 8 µV) | |
| bias | 444 s at tt | |
| prescaler | 285 / 231 / 415 s | 144 / 116 / 211 s on 2 workers |
| counter | 1048 / 1115 / 1097 s | 540 / 573 / 567 s on 2 workers |
| bbpd | 185 / 190 / 208 s | |
| loop | 37.8 CPU-minutes at tt: 2 for the DCO preset, 9 for two probe runs of 16 ns, 26.5 for the 240 ns loop run | |

## Getting started

Both commands install nothing; `.ci/run` lists what a fresh machine needs (CMake, a C++17 compiler, Python 3.11, Verilator 5 and ngspice 45 with OSDI and d_cosim) and the ASAP7 kit under `$PDK_ROOT`.

```
make loop          # the PLL on transistors at the typical corner, N = 20
make test          # unit tests of the measurements and the loop logic
```

`make loop CORNER=ss N=24` runs another corner and ratio; N must be 16, 20 or 24 and the corner tt, ss, ff or one of the crossings in `bench/crossings.toml`. `make blocks CORNER=tt` runs every block bench at one corner.

## Sign-off

The project is signed off by `signoff`, a tool installed on the machine that this project needs and does not contain. `signoff run signoff/dart_spine.toml` runs the benches that the locked rows name (today the DCO and loop benches) at the typical, slow and fast corners of the locked limits and judges each figure. The other block benches are run with `make blocks`. Only a run whose last line is `SIGNOFF PASS` is signed off. Rows not met yet and parts not built yet are listed with their reasons in `signoff/pending`, which CI prints.

## Tree

| folder | contents |
|---|---|
| `spice/` | one subcircuit per analog block: dco, bias, prescaler, counter, bbpd |
| `rtl/` | loop logic in SystemVerilog, and `build.mk` for its tests and co-simulation library |
| `bench/` | the bench script (`run.py`), one module per bench, behavioural block models for loop trials, the co-simulation wrapper |
| `meas/` | C++ measurements (edges, periods, cycle means, duty, delay, ratio, phase error, tone) and the `measure` command |
| `tests/` | RTL unit tests; inputs written by tests go to `tests/cases/` |
| `doc/` | design review table and design notes |
| `signoff/` | sign-off configuration, copy of the locked limits, pending list |
