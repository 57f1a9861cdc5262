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

## Registers

The loop logic (`pll_top`) is configured through an APB3 slave in the ref_clk domain. Every register is 32 bits wide at a byte address, transfers complete without wait states, and an access to any other address (an unaligned one included) answers with pslverr. Writes to STATUS and COUNT are ignored. The reset values are the product values.

| address | register | bits | field | reset |
|---|---|---|---|---|
| 0x00 | CTRL | 1:0 | n_sel: 0, 1, 2 for N = 16, 20, 24 (3 is taken as N = 24, as the counter decodes it) | 1 |
| | | 2 | auto_relock | 1 |
| | | 3 | deskew_en (held for the spine) | 0 |
| | | 4 | restart: a 1 restarts the core from START as after reset; reads 0 | 0 |
| 0x04 | START | 2:0 | state the core starts in: 0 RESET (normal start), 1 SEARCH, 2 ACQUIRE, 3 TRACK; other values start in RESET | 0 |
| | | 5:3 | gear | 1 |
| | | 10:6 | band | 16 |
| | | 26:11 | tuning word in u with 10 fraction bits | 32.0 u |
| 0x08 | KI | 19:0 | integral step of gears 1 to 5 as log2 of word LSBs, 4 bits a gear, gear 1 lowest | 11, 9, 4, 4, 2 |
| 0x0C | GEAR | 7:0 | minimum cycles in a gear | 40 |
| | | 12:8 | shift threshold | 4 |
| | | 13 | gear-5 proportional step: 0 for 1/16 u, 1 for 1/8 u | 1 |
| | | 31:16 | ACQUIRE cycle limit | 450 |
| 0x10 | LOCK | 6:0 | lock window | 64 |
| | | 13:7 | lock threshold | 16 |
| | | 20:14 | loss threshold | 32 |
| 0x14 | SEARCH | 7:0 | RESET cycles | 48 |
| | | 15:8 | fine units per band step, for the fine preset | 21 |
| 0x18 | OVERRIDE | 0 | band override | 0 |
| | | 5:1 | band | 16 |
| | | 6 | fine override | 0 |
| | | 22:7 | tuning word | 32.0 u |
| 0x1C | DELAY_A | 3:0 | coarse code of delay line A (held for the spine) | 4 |
| | | 11:4 | fine thermometer count of delay line A (held for the spine) | 0 |
| 0x20 | STATUS | 2:0 | state: 0 RESET, 1 SEARCH, 2 ACQUIRE, 3 TRACK, 4 FAIL, 5 PARKED | |
| | | 5:3 | gear | |
| | | 10:6 | band | |
| | | 16:11 | integer part of the tuning word | |
| | | 17 | lock | |
| | | 18 | cal_fail | |
| | | 19 | bias_en | |
| | | 20 | deskew run (lock and deskew_en) | |
| 0x24 | COUNT | 11:0 | div4_clk count of the last search trial | |
| | | 27:16 | div4_clk count of the last frequency-monitor window | |

A write to CTRL that changes n_sel, and any write to CTRL in FAIL or PARKED, restarts the band search from its first trial. To begin in ACQUIRE at a given gear with preset codes, START is written and then CTRL with restart set. The codes are held at the START values until the first decision, which is taken on the third reference edge after the one that completes the restart write.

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
