dart-spine clock generator
==========================

dart-spine generates a 4.0, 5.0 or 6.0 GHz clock from a 250 MHz reference and delivers half that rate at the far ends of two clock trunks, with the arrival of the two ends equalised by its own deskew loop. It is built for ASAP7 low-threshold FinFETs at 0.7 V ±5% and -40 to 125 °C, on a rail shared with switching logic. It is a pre-layout design: every circuit is a schematic netlist simulated with the kit's predictive models, and nothing is drawn or extracted.

The PLL is a gear-shifted bang-bang digital loop. A three-stage current-starved ring oscillator (DCO) runs on a decoupled virtual rail under a PMOS header, whose current is held against the supply by a replica bias loop. The DCO is tuned by 32 bands and a 64-unit fine bank, and a sigma-delta dithers the fine code for a 10-bit fractional word. A prescaler and counter divide by N = 16, 20 or 24, and a sense-amplifier detector compares the divider with the reference. The logic runs at the reference rate. It starts the bias, finds the band by a binary search of frequency counts, presets the fine code, and acquires through five gears of a proportional-integral filter, the last of which tracks at a bandwidth of about 10 MHz.

A TSPC divider feeds the spine at half the DCO rate. Each trunk is an entry-point delay line of 16 coarse steps and 16 switched-load fine steps, followed by repeaters driving 1 mm (trunk A) or 0.8 mm (trunk B) of wire every 100 µm. A chopped sense-amplifier comparator at the trunk ends tells the deskew controller which end is early. Deskew runs only while the PLL reports lock, so the two loops never acquire together.

Figures below name their source and the run that made them. "Transistors" means the schematic netlists simulated in ngspice. "Model" means the event-driven C++ loop model with parameters fitted at the corner from transistor runs. Noise figures are estimates from .noise and the impulse sensitivity function, not from a noisy transient.

Pins
----

The IP's pins are those of the analog blocks and of the logic (``pll_top``) that leave the macro. The logic's other ports connect the blocks inside it.

.. list-table::
   :header-rows: 1
   :widths: 18 10 14 58

   * - Pin
     - Type
     - Range
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 0.665 to 0.735 V
     - one rail for the PLL, the spine and the logic
   * - ``ref_in``
     - input
     - 250 MHz
     - reference clock, full swing; it clocks the logic and the register block as ``ref_clk``
   * - ``rst_n``
     - input
     - CMOS
     - asynchronous reset, low active, held low until ``vdd`` is within its operating range, released synchronously to ``ref_clk``
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[7:0]``, ``pwdata[31:0]``
     - input
     - CMOS
     - APB3 slave in the ``ref_clk`` domain
   * - ``prdata[31:0]``, ``pready``, ``pslverr``
     - output
     - CMOS
     - APB3 read data and response, no wait states
   * - ``clk_a``, ``clk_b``
     - output
     - 2.0 to 3.0 GHz
     - spine clock at the far ends of trunks A and B, 20 fF of load each
   * - ``lock``
     - output
     - CMOS
     - the PLL is locked (also STATUS bit 17)
   * - ``cal_fail``
     - output
     - CMOS
     - the band search found no band for the target (also STATUS bit 18)
   * - ``state[2:0]``, ``gear[2:0]``
     - output
     - CMOS
     - sequencer state and gear, as in STATUS

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Range
     - Note
   * - Supply
     - 0.665 to 0.735 V
     - ss is at 0.665 V, tt at 0.7 V, ff at 0.735 V
   * - Junction temperature
     - -40 to 125 °C
     - tt at 25 °C, ss and ff at their kit corners; ss_cold and ff_hot are crossings
   * - Reference
     - 250 MHz
     - full swing, driven through 500 Ω in the benches
   * - Output frequency
     - 4.0, 5.0, 6.0 GHz (N = 16, 20, 24)
     - the spine runs at half the DCO frequency
   * - Supply ripple
     - 7 mV peak at 100 MHz
     - the rail is shared with switching logic
   * - Trunk wires
     - A 1 mm, B 0.8 mm
     - 2 Ω/µm and 0.2 fF/µm, π sections every 50 µm, 20 fF at each end

Operation
---------

After ``rst_n`` is released the sequencer holds RESET for 48 reference cycles while the bias starts, then enters SEARCH. ``rst_n`` is released only once the supply is within its range: after a release while the supply is still rising below it, the bias loop cannot yet set the header's gate, the capacitor of the gate's filter, tied to ``vdd``, carries the gate up with the rail and holds the DCO with little or no current for far longer than the search, and the search ends in FAIL with ``cal_fail``, which only a CTRL write clears. The band search counts ``div4_clk`` over 64 reference cycles for each trial of a binary search over the 32 bands, tries the neighbour of the last band, and presets the fine code by interpolating the two counts nearest the target. At band 0 or 31 it takes one more count at the fine end before it declares ``cal_fail``. ACQUIRE then runs gears 1 to 5 of the proportional-integral filter. A gear shifts after its minimum count once the last 16 decisions sum to within ±4, and the integral is loaded with the mean of its last 8 values at the shift. TRACK holds gear 5, with a proportional step of 1/32 u and an integral step of 1/128 u at reset, for a tracking bandwidth of 9.7 to 13.0 MHz at tt, ss and ff (model, clean-clone CI run of a5c959f).

``lock`` is asserted when the decisions of a 64-cycle window sum within the lock threshold. Lock is dropped, deskew is frozen and SEARCH is rerun (when auto_relock is set) if the fine code sits at an end for 64 cycles or the frequency monitor is off by more than two counts. A decision sum beyond the loss threshold in TRACK sends the loop back to gear 3 with lock held. A write that changes N restarts the search.

Deskew runs while ``lock`` and the deskew enable are both set. The controller finds the code of line B at which the comparator toggles, once with the comparator's inputs swapped and once without, and loads the midpoint, so the comparator's offset cancels. It then watches both swap states in alternate windows of 16 decisions and searches again only when both ask for the same direction. Line B moves one fine step at a time, and a carry restarts the fine code at k (DESKEW register) so that B's positions stay monotonic. Every new code is handed to the line by a toggle of its load pin and applied just after a rising edge has passed, so no runt pulse reaches the trunk. Line A holds the code of the DELAY_A register. While the logic is held in reset, both lines pass the codes on their pins (``delay_start`` high), so the spine carries a clock from power-up and needs no first load. In hold the code of B may move by one fine step between two neighbouring positions, because the fine step is larger than the comparator's offset.

Registers
---------

The register block is an APB3 slave in the ``ref_clk`` domain. Every register is 32 bits wide at a byte address, transfers complete without wait states, and an access to any other address (an unaligned one included) answers with ``pslverr``. Writes to STATUS, COUNT and DESKEW_STATUS are ignored. The reset values are the product values.

.. list-table::
   :header-rows: 1
   :widths: 9 16 8 55 12

   * - Address
     - Register
     - Bits
     - Field
     - Reset
   * - 0x00
     - CTRL
     - 1:0
     - n_sel: 0, 1, 2 for N = 16, 20, 24 (3 is taken as N = 24, as the counter decodes it)
     - 1
   * -
     -
     - 2
     - auto_relock
     - 1
   * -
     -
     - 4
     - restart: a 1 restarts the core from START as after reset; reads 0
     - 0
   * - 0x04
     - START
     - 2:0
     - state the core starts in: 0 RESET (normal start), 1 SEARCH, 2 ACQUIRE, 3 TRACK; other values start in RESET
     - 0
   * -
     -
     - 5:3
     - gear
     - 1
   * -
     -
     - 10:6
     - band
     - 16
   * -
     -
     - 26:11
     - tuning word in u with 10 fraction bits
     - 32.0 u
   * - 0x08
     - KI
     - 19:0
     - integral step of gears 1 to 5 as log2 of word LSBs, 4 bits a gear, gear 1 lowest
     - 11, 9, 4, 4, 3
   * - 0x0C
     - GEAR
     - 7:0
     - minimum cycles in a gear
     - 40
   * -
     -
     - 12:8
     - shift threshold
     - 4
   * -
     -
     - 14:13
     - gear-5 proportional step: 0 for 1/16 u, 1 for 1/8 u, 2 for 1/32 u, 3 for 1/64 u
     - 2
   * -
     -
     - 31:16
     - ACQUIRE cycle limit
     - 450
   * - 0x10
     - LOCK
     - 6:0
     - lock window
     - 64
   * -
     -
     - 13:7
     - lock threshold
     - 16
   * -
     -
     - 20:14
     - loss threshold
     - 32
   * - 0x14
     - SEARCH
     - 7:0
     - RESET cycles
     - 48
   * -
     -
     - 15:8
     - fine units per band step, for the fine preset
     - 21
   * - 0x18
     - OVERRIDE
     - 0
     - band override
     - 0
   * -
     -
     - 5:1
     - band
     - 16
   * -
     -
     - 6
     - fine override
     - 0
   * -
     -
     - 22:7
     - tuning word
     - 32.0 u
   * - 0x1C
     - DELAY_A
     - 3:0
     - coarse code of delay line A
     - 0
   * -
     -
     - 19:4
     - fine thermometer code of delay line A, fine0 first
     - 0
   * - 0x20
     - STATUS
     - 2:0
     - state: 0 RESET, 1 SEARCH, 2 ACQUIRE, 3 TRACK, 4 FAIL, 5 PARKED
     -
   * -
     -
     - 5:3
     - gear
     -
   * -
     -
     - 10:6
     - band
     -
   * -
     -
     - 16:11
     - integer part of the tuning word
     -
   * -
     -
     - 17
     - lock
     -
   * -
     -
     - 18
     - cal_fail
     -
   * -
     -
     - 19
     - bias_en
     -
   * -
     -
     - 20
     - deskew run (lock and deskew enable)
     -
   * - 0x24
     - COUNT
     - 11:0
     - ``div4_clk`` count of the last search trial
     -
   * -
     -
     - 27:16
     - ``div4_clk`` count of the last frequency-monitor window
     -
   * - 0x28
     - DESKEW
     - 0
     - deskew enable
     - 1
   * -
     -
     - 8:4
     - carry fine count k: fine count of B after a carry up (16 − k after a carry down)
     - 6
   * - 0x2C
     - DESKEW_STATUS
     - 3:0
     - coarse code of delay line B
     -
   * -
     -
     - 19:4
     - fine thermometer code of delay line B
     -
   * -
     -
     - 20
     - swap
     -
   * -
     -
     - 23:21
     - deskew state: 0 IDLE, 1 SEARCH0, 2 SEARCH1, 3 MOVE, 4 HOLD
     -
   * -
     -
     - 24
     - converged (HOLD)
     -
   * -
     -
     - 25
     - at end: the search asked for a step past coarse 0, fine 0 or coarse 15, fine 16
     -

A write to CTRL that changes n_sel, and any write to CTRL in FAIL or PARKED, restarts the band search from its first trial. To begin in ACQUIRE at a given gear with preset codes, START is written and then CTRL with restart set. The codes are held at the START values until the first decision, which is taken on the third reference edge after the one that completes the restart write. A new code of either delay line is held for at least 4 reference cycles after its load toggle, and a write to DELAY_A is handed over on the next reference cycle.

Characteristics
---------------

Unless noted, the figures come from the clean-clone CI run of a5c959f at tt, ss and ff (typ is tt). The static phase error and the logic's layout come from the clean-clone CI run of 2780f26, whose other specification figures are in the README. The spine's figures, the ripple jitter and the power come from the clean-clone CI run of f7beecf, made after the delay line and the trunks were redesigned, and say so. The transistor loop's lock, phase error and power come from the loop bench's settling and step runs (tt at N = 20, ss at N = 24, ff at N = 16). A limit marked (plan) is a budget of the architecture, not of the specification.

.. list-table::
   :header-rows: 1
   :widths: 34 8 8 8 8 16 18

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - DCO lowest frequency
     - 2.459
     - 3.037
     - 3.302
     - GHz
     - ≤ 3.88
     - transistors
   * - DCO highest frequency
     - 6.796
     - 8.883
     - 10.328
     - GHz
     - ≥ 6.18
     - transistors
   * - DCO band overlap
     - 5.40
     - 5.74
     - 6.62
     - %
     - ≥ 3
     - transistors
   * - DCO supply pushing, static
     - 0.016
     - 0.029
     - 0.050
     - %/%
     - ≤ 0.25
     - transistors
   * - DCO supply pushing, 100 MHz
     - 0.015
     - 0.043
     - 0.052
     - %/%
     - 0.15 (plan)
     - transistors
   * - DCO fine step
     - 0.151
     - 0.158
     - 0.183
     - %
     - 
     - transistors
   * - DCO and bias power at 5 GHz
     - 0.50
     - 0.79
     - 1.06
     - mW
     - 1.8 (plan)
     - transistors
   * - Bias settling after bias_en, supply settled
     - 27.6
     - 57.8
     - 122.5
     - ns
     - < 192 (plan)
     - transistors
   * - Cold-start lock time from rst_n release with the supply in range, worst of 900 starts
     - 2.874
     - 2.874
     - 2.878
     - µs
     - ≤ 4
     - model
   * - Static phase error, with the detector's mismatch
     - 2.51
     - 3.50
     - 3.50
     - ps
     - ±8
     - settling run and ten seeded detector copies, clean-clone CI run of 2780f26
   * - Model against transistors, phase step
     - 1.1
     - 3.6
     - 3.6
     - %
     - ≤ 20
     - model and transistors
   * - Integrated jitter, 10 kHz to 125 MHz at 5.0 GHz
     - 1.09
     - 1.45
     - 2.56
     - ps rms
     - ≤ 4.5 (3.5 stretch)
     - model, estimate
   * - Tracking bandwidth
     - 9.7
     - 11.2
     - 13.0
     - MHz
     - about 10
     - model
   * - Ripple jitter at the spine ends, 7 mV at 100 MHz
     - 2.27
     - 3.10
     - 4.37
     - ps pp
     - ≤ 12
     - model fed by transistor runs, clean-clone CI run of f7beecf
   * - Phase excursion, 7 mV supply step
     - 15.8
     - 24.6
     - 53.0
     - ps
     - lock holds
     - model
   * - Power, PLL and spine (5.0 GHz at tt, 6.0 at ss, 4.0 at ff)
     - 1.85
     - 2.18
     - 2.57
     - mW
     - ≤ 20
     - transistors, clean-clone CI run of f7beecf
   * - Residual trunk skew, worst of 11
     - 0.19
     - 0.55
     - 0.55
     - ps
     - ≤ 6
     - deskew RTL on transistor tables, clean-clone CI run of f7beecf
   * - Delay line fine step, largest of 16
     - 0.79
     - 1.02
     - 1.32
     - ps
     - ≤ 3 (≤ 2 plan)
     - transistors, clean-clone CI run of f7beecf
   * - Delay line coarse step, smallest
     - 7.53
     - 9.73
     - 13.16
     - ps
     - 8 to 12 (plan)
     - transistors, clean-clone CI run of f7beecf
   * - Delay line coarse step, largest
     - 7.62
     - 9.83
     - 13.24
     - ps
     - 8 to 12 (plan)
     - transistors, clean-clone CI run of f7beecf
   * - Fine range over a coarse step
     - 1.46
     - 1.46
     - 1.48
     - 
     - 1.33 to 1.6 for the carry count 6
     - transistors, clean-clone CI run of f7beecf
   * - Deskew range of line B
     - 124.2
     - 160.7
     - 217.6
     - ps
     - ≥ 100 (plan)
     - transistors, clean-clone CI run of f7beecf
   * - Duty at the trunk ends, line A
     - 49.4
     - 49.7
     - 50.0
     - %
     - 50 ± 2 (stretch)
     - transistors, clean-clone CI run of f7beecf
   * - Residual trunk skew with doubled wire loads
     - 0.17
     - 0.17
     - 2.35
     - ps
     - ≤ 6
     - transistor tables with the deskew RTL, ``make wires`` on 01c224d
   * - Largest fine step with doubled wire loads
     - 1.89
     - 2.53
     - 3.56
     - ps
     - ≤ 3 (missed at ss)
     - transistors, ``make wires`` on 01c224d
   * - Ripple jitter with doubled wire loads, 7 mV at 100 MHz
     - 5.16
     - 8.66
     - 14.15
     - ps pp
     - ≤ 12 (missed at ss)
     - model fed by transistor runs, ``make wires`` on 01c224d
   * - Logic setup slack, slow and fast
     - +0.021
     -
     -
     - ns
     - ≥ 0
     - routed layout, OpenSTA, clean-clone CI run of 2780f26
   * - Logic hold slack, slow and fast
     - +0.011
     -
     -
     - ns
     - ≥ 0
     - routed layout, OpenSTA, clean-clone CI run of 2780f26
   * - Routing violations
     - 0
     -
     -
     -
     - 0
     - detailed routing, clean-clone CI run of 2780f26

.. csv-table:: Further characteristics (clean-clone CI run of a5c959f unless noted)
   :header: "Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Source"
   :widths: 34, 8, 8, 8, 8, 16, 18

   "DCO white period jitter per cycle, ring and bank (estimate)", "54.3", "62.4", "90.7", "fs", "", "noise bench on transistors"
   "DCO phase noise at 1 MHz, total (estimate)", "-90.6", "-89.2", "-86.1", "dBc/Hz", "", "noise bench on transistors"
   "DCO fit error, fitted points", "0.045", "0.051", "0.051", "%", "0.17 (plan)", "fit of transistor runs"
   "DCO fit error, each point left out", "0.34", "0.34", "0.35", "%", "", "fit of transistor runs"
   "Detector offset, counter-driven", "+0.68", "+1.49", "+1.75", "ps", "≤ 3 (plan)", "transistors"
   "Detector resolve time near balance", "33.4", "42.6", "72.0", "ps", "", "transistors, model bench fit"
   "Detector resolve time at 1 ps from balance", "25.4", "32.4", "42.4", "ps", "< 50 at ss (plan)", "transistors, detector bench"
   "Jitter-transfer peak", "4.5", "4.6", "4.9", "dB", "", "model"
   "Trunks' skew at equal codes (A − B)", "+14.2", "+18.5", "+24.4", "ps", "", "transistors, clean-clone CI run of f7beecf"
   "Comparator offset without mismatch, swap 0", "-0.56", "-0.20", "+0.11", "ps", "", "transistors"
   "Comparator offset without mismatch, swap 1", "-0.03", "+0.24", "+0.72", "ps", "", "transistors"
   "Comparator residual after chopping, worst of 10 seeds", "0.09", "0.18", "0.18", "ps", "1.5, 3 sigma (plan)", "transistors"
   "Shortest period through the carries at 3 GHz", "328.1", "329.5", "330.3", "ps", "333.3 less the carry's own move and a fine step", "transistors, clean-clone CI run of f7beecf"
   "Shortest pulse through the carries at 3 GHz", "150.4", "156.7", "158.4", "ps", "no runt", "transistors, clean-clone CI run of f7beecf"
   "First clock at the trunk end from an unpowered supply", "0.218", "0.220", "0.290", "ns", "", "transistors, clean-clone CI run of f7beecf"
   "Move of line A at the first load after start", "+62.6", "+81.0", "+109.6", "ps", "", "transistors, clean-clone CI run of f7beecf"
   "Spine insertion delay, end A", "135", "177", "238", "ps", "", "transistors, clean-clone CI run of f7beecf"
   "Spine insertion delay, end B", "121", "158", "214", "ps", "", "transistors, clean-clone CI run of f7beecf"
   "Insertion delay against supply, end A", "0.63", "0.78", "0.86", "% per %", "", "transistors, model bench in the clean-clone CI run of f7beecf"
   "Swing at the trunk ends", "101.4", "101.8", "102.5", "% of vdd", "", "transistors, clean-clone CI run of f7beecf"
   "div2 duty over each corner's DCO range", "49.8", "", "50.2", "%", "50 ± 1 (plan)", "transistors, spine path bench by hand before the line's output stage grew"

The run through the controller's carries gave no bad pulse at any corner. Of the 2.18 mW at tt, the PLL takes 0.80 mW and div2, the delay lines and the trunks 1.37 mW (clean-clone CI run of f7beecf). The DCO's frequency at fixed codes (tt, 0.7 V, the 5 GHz code) moves +5.4 % at -40 °C and -15.6 % at 125 °C, a span of 141 fine units against the plan's 16 (``python3 bench/run.py drift``, transistors). The prescaler counts to at least 18 GHz and the counter to at least 11 GHz at tt, ss and ff, the tops of their benches' ladders, against 1.1 times the top band and 2.8 GHz (``python3 bench/run.py prescaler`` and ``counter``, transistors, by hand). The model runs 6.8 to 7.3 million reference cycles a minute (``dart_model bench``), against the plan's one million. The logic's routed layout holds 10724 cells and 1303 µm² of cells at 53.9 % utilisation, and the flow took 19.7 minutes of wall time at four threads (clean-clone CI run of 2780f26). The word crossing's load and word paths are timed at the lock rate, div4_clk 1.75 GHz, and over 900 cold starts a corner the model loaded its fastest word change at 1.590 / 1.617 / 1.593 GHz of div4_clk at tt / ss / ff (same run).

The detector offset that the model bench measures with the real counter driving div and div_b predicts the settling run's mean phase error within 0.31 ps at every corner (+1.49 against +1.66 ps at tt, +0.68 against +0.37 ps at ss, +1.75 against +1.94 ps at ff). The older detector bench, driven by ideal edges through 500 Ω, gives -0.16 ps.

Loop bench
----------

Sign-off runs the specification's two runs in place of the whole loop (``python3 bench/run.py loop``, tt at N = 20, ss at N = 24, ff at N = 16). A DCO fit of the bench's band and its two neighbours comes first, with the band placed by one run of mid fine at bands 0, 16 and 31, and then one probe with the codes held. The settling run co-simulates the logic with the DCO and dividers behavioural, fitted at the corner, and the detector on transistors. It starts in ACQUIRE at gear 3 with a 15 ps phase error and runs 60 reference cycles, and gives locked and the static phase error over the last 20. The step run has every block on transistors, starts in TRACK at gear 3 at the probe's code with a 50 ps phase step, and runs 13 cycles. It must show one divider edge in every reference window, a DCO period moved towards a smaller error at every decision, and a drift below 0.3 ps a cycle with the codes held. locked is 1 only when both runs pass. Beside them, the nominal detector and ten copies with seeded mismatch (σΔVt = 30 mV / √(nfin·nf) on each device) run in one deck on the settling run's divider edges, and each copy's offset is read to 0.125 ps. The static phase error is the settling run's mean plus the change from the nominal offset of the seed that moves it furthest from zero. The model runs from the step run's start, and model_error_pct is its mean distance from the transistors' phase error, as a share of the step, up to one cycle past the transistors' first reversal. Both runs write the registers of the bench's start (KI codes 11, 9, 3, 6, 5, a gear-5 step of 1/8 u, 4 cycles a gear, a lock window of 16 and a threshold of 4, with 255 cycles a gear in the step run), and the model's other runs use the reset values.

.. csv-table:: Loop bench runs in the clean-clone CI run of a5c959f
   :header: "Figure", "tt (N = 20)", "ss (N = 24)", "ff (N = 16)"

   "Settling run: lock from cycle, of 60", "24.0", "24.0", "24.0"
   "Settling run: worst error over the last 20 cycles (ps)", "3.98", "3.40", "3.15"
   "Step run: decisions that moved the period the right way", "11 of 11", "11 of 11", "12 of 12"
   "Step run: drift with the codes held (ps a cycle)", "0.032", "0.113", "0.016"
   "Model comparison: transistors' first reversal at cycle", "9", "7", "10"

No run slipped a cycle, and every step-run window held exactly one divider edge.

Whole transistor loop
---------------------

The whole 60-cycle loop (``python3 bench/run.py loop --corner C --n N --whole``, every block on transistors, logic co-simulated) was run by hand at every corner and N. It locked with no slip in all nine runs, with a worst error of 3.1 to 4.5 ps over the last 20 cycles in each. The limit-cycle parts of its model comparison print their figure or say that they could not be judged, and gate nothing.

.. csv-table::
   :header: "Corner", "N", "Phase error (ps)", "Lock from cycle", "CPU-minutes", "Run"

   "tt", "16", "+1.44", "24", "52.0", "430d97e at 2 ps"
   "tt", "20", "+1.72", "26", "53.3", "430d97e at 2 ps"
   "tt", "24", "+1.16", "28", "59.3", "430d97e at 2 ps"
   "ss", "16", "+0.68", "28", "51.1", "430d97e at 2 ps"
   "ss", "20", "+0.67", "24", "43.8", "d7488e6 at 2 ps, model comparison on its start 6.9 %"
   "ss", "24", "+0.91", "24", "58.4", "430d97e at 2 ps"
   "ff", "16", "+1.54", "24", "50.6", "374c31d at 95 % of the fit's step (1.9 ps)"
   "ff", "20", "+1.76", "24", "54.0", "374c31d at 95 % of the fit's step (1.9 ps)"
   "ff", "24", "+1.78", "24", "64.4", "430d97e at 2 ps"

Reports
-------

``make jitter``, ``make ripple`` and ``make sweep`` write the pages ``doc/jitter.rst``, ``doc/ripple.rst`` and ``doc/sweep.rst``. The pages in the repository were generated on the model parameter files of the clean-clone CI run of b3fce04, and ``make sweep`` ran only its cold starts and ramps (``PARTS=cold,ramps``). Their main figures:

.. csv-table::
   :header: "Figure", "tt", "ss", "ff", "Source"

   "Integrated jitter at N = 16 / 20 / 24 (ps rms, estimate)", "1.20 / 1.41 / 1.37", "2.48 / 2.22 / 2.16", "1.13 / 1.12 / 1.15", "model"
   "Ripple jitter for 7 mV at 1 MHz (ps pp)", "1131", "1396", "933", "model fed by transistor runs"
   "Ripple jitter for 7 mV at 10 MHz (ps pp)", "64.8", "76.7", "42.9", "model fed by transistor runs"
   "Ripple jitter for 7 mV at 30 MHz (ps pp)", "18.0", "18.6", "13.3", "model fed by transistor runs"
   "Ripple jitter for 7 mV at 100 MHz (ps pp)", "6.36", "10.05", "3.95", "model fed by transistor runs"
   "Ripple jitter for 7 mV at 500 MHz (ps pp)", "5.49", "8.95", "3.39", "model fed by transistor runs"
   "Worst of 3000 cold starts (µs), none unlocked", "2.874", "2.890", "2.882", "model"

Lock held in every ripple run. The temperature ramp to 125 °C lost lock at every corner and N (first at -3.5 to -7.3 % of frequency) and the ramp to -40 °C in 6 of 9 cells, and auto-relock recovered 69 of the 74 runs that lost lock (model).

Wire loads doubled
------------------

``make wires`` reran the spine and model benches at tt, ss and ff with every local wire capacitance doubled (wscale = 2) on 8edefbd, beside the normal-wire figures of the clean-clone CI run of 8edefbd, which equal those of f7beecf. The DCO rows below come from the earlier ``make wires`` on 01c224d, beside the clean-clone CI run of a5c959f, because the DCO's cells and bench have not changed since. The loop bench was not rerun with doubled wires after the spine changed (its figures from 01c224d and c67afbc are in the design notes). Sources are as in the README's results table.

.. csv-table::
   :header: "Row", "Limit", "Corner", "Normal wires", "Margin", "Doubled wires", "Margin"

   "dco_low_end", "≤ 3.88", "tt", "3.037", "+0.843", "3.035", "+0.845"
   "dco_low_end", "≤ 3.88", "ss", "2.459", "+1.42", "2.458", "+1.42"
   "dco_low_end", "≤ 3.88", "ff", "3.302", "+0.578", "3.3", "+0.58"
   "dco_high_end", "≥ 6.18", "tt", "8.883", "+2.7", "8.865", "+2.69"
   "dco_high_end", "≥ 6.18", "ss", "6.796", "+0.616", "6.781", "+0.601"
   "dco_high_end", "≥ 6.18", "ff", "10.33", "+4.15", "10.31", "+4.13"
   "dco_band_overlap", "≥ 3", "tt", "5.735", "+2.74", "5.727", "+2.73"
   "dco_band_overlap", "≥ 3", "ss", "6.624", "+3.62", "6.603", "+3.6"
   "dco_band_overlap", "≥ 3", "ff", "5.397", "+2.4", "5.383", "+2.38"
   "dco_supply_pushing", "≤ 0.25", "tt", "0.02853", "+0.221", "0.03111", "+0.219"
   "dco_supply_pushing", "≤ 0.25", "ss", "0.05049", "+0.2", "0.05467", "+0.195"
   "dco_supply_pushing", "≤ 0.25", "ff", "0.01587", "+0.234", "0.01066", "+0.239"
   "trunk_skew", "≤ 6", "tt", "0.5531", "+5.447", "0.6544", "+5.346"
   "trunk_skew", "≤ 6", "ss", "0.1889", "+5.811", "1.259", "+4.741"
   "trunk_skew", "≤ 6", "ff", "0.4782", "+5.522", "0.4726", "+5.527"
   "delay_fine_step", "≤ 3", "tt", "1.015", "+1.985", "1.197", "+1.803"
   "delay_fine_step", "≤ 3", "ss", "1.324", "+1.676", "1.64", "+1.36"
   "delay_fine_step", "≤ 3", "ff", "0.7935", "+2.207", "0.9297", "+2.07"
   "spine_duty_low (stretch)", "≥ 48", "tt", "49.69", "+1.685", "49.35", "+1.353"
   "spine_duty_low (stretch)", "≥ 48", "ss", "49.95", "+1.954", "49.51", "+1.509"
   "spine_duty_low (stretch)", "≥ 48", "ff", "49.43", "+1.434", "49.18", "+1.182"
   "spine_duty_high (stretch)", "≤ 52", "tt", "49.69", "+2.315", "49.35", "+2.647"
   "spine_duty_high (stretch)", "≤ 52", "ss", "49.95", "+2.046", "49.51", "+2.491"
   "spine_duty_high (stretch)", "≤ 52", "ff", "49.43", "+2.566", "49.18", "+2.818"
   "integrated_jitter", "≤ 4.5", "tt", "1.478", "+3.022", "1.44", "+3.06"
   "integrated_jitter", "≤ 4.5", "ss", "2.575", "+1.925", "2.241", "+2.259"
   "integrated_jitter", "≤ 4.5", "ff", "1.084", "+3.416", "1.307", "+3.193"
   "integrated_jitter_stretch (stretch)", "≤ 3.5", "tt", "1.478", "+2.022", "1.44", "+2.06"
   "integrated_jitter_stretch (stretch)", "≤ 3.5", "ss", "2.575", "+0.9246", "2.241", "+1.259"
   "integrated_jitter_stretch (stretch)", "≤ 3.5", "ff", "1.084", "+2.416", "1.307", "+2.193"
   "ripple_jitter", "≤ 12", "tt", "3.098", "+8.902", "4.03", "+7.97"
   "ripple_jitter", "≤ 12", "ss", "4.37", "+7.63", "5.896", "+6.104"
   "ripple_jitter", "≤ 12", "ff", "2.272", "+9.728", "2.76", "+9.24"
   "cold_start_lock", "≤ 4", "tt", "2.874", "+1.126", "2.874", "+1.126"
   "cold_start_lock", "≤ 4", "ss", "2.878", "+1.122", "2.878", "+1.122"
   "cold_start_lock", "≤ 4", "ff", "2.882", "+1.118", "2.886", "+1.114"

The spine bench's other figures with doubled wires, at tt / ss / ff, were: coarse step 12.22 to 12.37 / 16.83 to 16.92 / 9.25 to 9.36 ps, fine range 1.418 / 1.437 / 1.413 coarse steps, deskew range 201.8 / 277.5 / 152.7 ps, and swing at the trunk ends 101.0 / 100.7 / 101.3 % of the supply. The run through the carries at 3 GHz gave no bad period (shortest period 328.7 / 326.8 / 329.7 ps), and the line started from an unpowered supply at every corner. The insertion delay at ends A and B was 233.6 and 208.3 / 326.5 and 291.5 / 170.4 and 152.1 ps, and it moved 0.82 / 0.87 / 0.71 % for 1 % of supply at end A (model bench). The spine's supply power with doubled wires is 1.96 / 1.99 / 2.02 mW (spine path bench by hand on 8edefbd).

Crossings
---------

Each block's shortest bench was run once by hand at the crossings of ``bench/crossings.toml`` (transistors, ``python3 bench/run.py NAME --corner C``). The bias and DCO rows are with the filtered header gate.

.. csv-table::
   :header: "Bench", "ss_cold", "ff_hot", "ss_lowrc", "ff_highrc"

   "bias settling after en / bypass opens", "89.1 / 230 ns", "53.5 / 103 ns", "81.7 / 104 ns", "41.5 / 224 ns"
   "bias header-current pushing", "1.04 %/%", "0.046 %/%", "-0.017 %/%", "-0.021 %/%"
   "bias gate offset (vbp above vbr)", "0.58 mV", "0.70 mV", "1.06 mV", "0.30 mV"
   "dco fmin / fmax / overlap", "3.08 / 7.75 GHz / 5.24 %", "2.59 / 8.46 GHz / 6.80 %", "2.47 / 6.82 GHz / 6.63 %", "3.30 / 10.33 GHz / 5.40 %"
   "dco pushing (limit 0.25 %/%)", "0.773 %/% (missed)", "0.035 %/%", "0.010 %/%", "0.019 %/%"
   "prescaler top frequency", "≥ 18 GHz", "≥ 18 GHz", "≥ 18 GHz", "≥ 18 GHz"
   "counter top frequency", "≥ 11 GHz", "≥ 11 GHz", "≥ 11 GHz", "≥ 11 GHz"
   "detector offset / resolve", "+0.73 / 38.7 ps", "-0.99 / 31.5 ps", "-0.29 / 42.4 ps", "-0.33 / 25.4 ps"


Plots
-----

Each plot is drawn by a script in ``doc/plots/`` from the run named in its caption.

.. figure:: dco_tuning.png

   DCO frequency against band at fine 0, 31 and 63 at tt, ss and ff (transistors, measured points only, DCO bench of the clean-clone CI run of 2780f26; ``python3 doc/plots/tuning.py``).

.. figure:: lock_transient.png

   Whole transistor loop at tt, N = 20, from ACQUIRE at gear 3 with preset codes and a 15 ps phase error: phase error each reference cycle, DCO fine code, gear and lock (``make loop`` on the loop bench of 430d97e, by hand; ``python3 doc/plots/lock.py``).

.. figure:: loop_agreement.png

   Model against transistors on the loop bench's step run at tt, N = 20, from TRACK at gear 3 with a 50 ps phase step (loop bench of the clean-clone CI run of 2780f26; ``python3 doc/plots/agreement.py``).

.. figure:: deskew.png

   Residual skew against deskew window at ss, without mismatch and for 10 mismatch seeds (deskew RTL in the model on transistor delay tables and comparator offsets, spine bench of the clean-clone CI run of f7beecf; ``python3 doc/plots/deskew.py``).

.. figure:: phase_noise.png

   Closed-loop phase noise at tt, N = 20, by source (model estimate on the parameters fitted in the clean-clone CI run of b3fce04; ``make jitter``, ``python3 doc/plots/phase_noise.py``).

Open items
----------

The following are not met or not built. Each stands in the project's pending list with its reason and best figure.

- With every wire load doubled the spine and model benches hold every row at every corner (``make wires`` on 8edefbd). The loop bench was not rerun with doubled wires after the spine changed.
- Supply ripple of 7 mV between 1 and 30 MHz gives 18 to 1400 ps peak to peak at the spine ends (model), because the bias regulates only below the 1 kHz corner of the header gate's filter. The specification's row at 100 MHz is met.
- The DCO drifts 141 fine units at fixed codes from -40 to 125 °C, more than the 64 units of a band, and TRACK keeps its band, so a fast temperature ramp can drop lock (auto-relock recovers it). The DCO's supply pushing at ss_cold is 0.773 %/% against 0.25.
- The coarse step of the delay lines is 13.2 ps at ss and 7.5 to 7.6 ps at ff, against the plan's 8 to 12 ps.
- The ff settling run of the loop bench stops once on a time step too small at 2 ps and is repeated at 1.9 ps. The cause is not found.
