dart-spine clock generator
==========================

dart-spine generates a 4.0, 5.0 or 6.0 GHz clock from a 250 MHz reference and delivers half that rate at the far ends of two clock trunks, with the arrival of the two ends equalised by its own deskew loop. It is built for ASAP7 low-threshold FinFETs at 0.7 V ±5% and -40 to 125 °C, on a rail shared with switching logic. It is a pre-layout design: every circuit is a schematic netlist simulated with the kit's predictive models, and nothing is drawn or extracted.

The PLL is a gear-shifted bang-bang digital loop. A three-stage current-starved ring oscillator (DCO) runs on a decoupled virtual rail under a PMOS header, whose current is held against the supply by a replica bias loop. The DCO is tuned by 32 bands and a 64-unit fine bank, and a sigma-delta dithers the fine code for a 10-bit fractional word. A prescaler and counter divide by N = 16, 20 or 24, and a sense-amplifier detector compares the divider with the reference. The logic runs at the reference rate. It starts the bias, finds the band by a binary search of frequency counts, presets the fine code, and acquires through five gears of a proportional-integral filter, the last of which tracks at a bandwidth of about 10 MHz.

A TSPC divider feeds the spine at half the DCO rate. Each trunk is a delay line of 16 coarse buffer steps and 8 switched-load fine steps, followed by repeaters driving 1 mm (trunk A) or 0.8 mm (trunk B) of wire. A chopped sense-amplifier comparator at the trunk ends tells the deskew controller which end is early. Deskew runs only while the PLL reports lock, so the two loops never acquire together.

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
     - asynchronous reset, low active, released synchronously to ``ref_clk``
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

After ``rst_n`` is released the sequencer holds RESET for 48 reference cycles while the bias starts, then enters SEARCH. The band search counts ``div4_clk`` over 64 reference cycles for each trial of a binary search over the 32 bands, tries the neighbour of the last band, and presets the fine code by interpolating the two counts nearest the target. At band 0 or 31 it takes one more count at the fine end before it declares ``cal_fail``. ACQUIRE then runs gears 1 to 5 of the proportional-integral filter. A gear shifts after its minimum count once the last 16 decisions sum to within ±4, and the integral is loaded with the mean of its last 8 values at the shift. TRACK holds gear 5, with a proportional step of 1/32 u and an integral step of 1/128 u at reset, for a tracking bandwidth of 9.7 to 13.0 MHz at tt, ss and ff (model, clean-clone CI run of a5c959f).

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
     - 4
   * -
     -
     - 11:4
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
     - 7:4
     - carry fine count k: fine code of B after a carry up (8 − k after a carry down)
     - 3
   * - 0x2C
     - DESKEW_STATUS
     - 3:0
     - coarse code of delay line B
     -
   * -
     -
     - 11:4
     - fine thermometer code of delay line B
     -
   * -
     -
     - 12
     - swap
     -
   * -
     -
     - 15:13
     - deskew state: 0 IDLE, 1 SEARCH0, 2 SEARCH1, 3 MOVE, 4 HOLD
     -
   * -
     -
     - 16
     - converged (HOLD)
     -
   * -
     -
     - 17
     - at end: the search asked for a step past coarse 0, fine 0 or coarse 15, fine 8
     -

A write to CTRL that changes n_sel, and any write to CTRL in FAIL or PARKED, restarts the band search from its first trial. To begin in ACQUIRE at a given gear with preset codes, START is written and then CTRL with restart set. The codes are held at the START values until the first decision, which is taken on the third reference edge after the one that completes the restart write. A new code of either delay line is held for at least 4 reference cycles after its load toggle, and a write to DELAY_A is handed over on the next reference cycle.

Characteristics
---------------

Unless noted, the figures come from the clean-clone CI run of a5c959f at tt, ss and ff (typ is tt). The delay line's latch stages changed after that run; the README lists what the later runs gave for the changed design (residual skew 1.48 / 1.57 ps and largest fine step 1.97 / 2.69 ps at tt / ss, among others). The transistor loop's lock, phase error and power come from the loop bench's settling and step runs (tt at N = 20, ss at N = 24, ff at N = 16). A limit marked (plan) is a budget of the architecture, not of the specification.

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
   * - Bias settling from power-up
     - 27.6
     - 57.8
     - 122.5
     - ns
     - < 192 (plan)
     - transistors
   * - Cold-start lock time, worst of 900 starts
     - 2.874
     - 2.874
     - 2.878
     - µs
     - ≤ 4
     - model
   * - Static phase error
     - 0.51
     - 1.99
     - 1.99
     - ps
     - ±8
     - settling run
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
     - 3.87
     - 5.68
     - 9.07
     - ps pp
     - ≤ 12
     - model fed by transistor runs
   * - Phase excursion, 7 mV supply step
     - 15.8
     - 24.6
     - 53.0
     - ps
     - lock holds
     - model
   * - Power, PLL and spine (5.0 GHz at tt, 6.0 at ss, 4.0 at ff)
     - 1.36
     - 1.65
     - 1.92
     - mW
     - ≤ 20
     - transistors
   * - Residual trunk skew, worst of 11
     - 0.72
     - 1.16
     - 1.57
     - ps
     - ≤ 6
     - deskew RTL on transistor tables
   * - Delay line fine step, largest
     - 1.38
     - 1.85
     - 2.51
     - ps
     - ≤ 3
     - transistors
   * - Delay line coarse step, smallest
     - 7.29
     - 9.37
     - 12.51
     - ps
     - 8 to 12 (plan)
     - transistors
   * - Delay line coarse step, largest
     - 7.34
     - 9.49
     - 12.67
     - ps
     - 8 to 12 (plan)
     - transistors
   * - Fine range over a coarse step
     - 1.44
     - 1.48
     - 1.55
     - 
     - ≥ 1.3 (plan)
     - transistors
   * - Deskew range of line B
     - 120.3
     - 155.3
     - 208.0
     - ps
     - ≥ 100 (plan)
     - transistors
   * - Duty at the trunk ends, line A
     - 45.8
     - 47.1
     - 47.7
     - %
     - 50 ± 2 (stretch)
     - transistors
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
     - -0.065
     -
     -
     - ns
     - ≥ 0
     - routed layout, OpenSTA
   * - Logic hold slack, slow and fast
     - +0.014
     -
     -
     - ns
     - ≥ 0
     - routed layout, OpenSTA
   * - Routing violations
     - 0
     -
     -
     -
     - 0
     - detailed routing

Integrated jitter at N = 16 and 24, the closed-loop phase noise by source, the ripple jitter against ripple frequency and the 3000 cold starts a corner are in the reports (random jitter, supply ripple and long runs, in ``doc/``). The whole transistor loop locked at every corner with every N, with a static phase error of +0.67 to +1.78 ps (README).

Plots
-----

Each plot is drawn by a script in ``doc/plots/`` from the run named in its caption.

.. figure:: dco_tuning.png

   DCO frequency against band at fine 0, 31 and 63 at tt, ss and ff (transistors, DCO bench of the clean-clone CI run of a5c959f; ``python3 doc/plots/tuning.py``).

.. figure:: lock_transient.png

   Whole transistor loop at tt, N = 20, from ACQUIRE at gear 3 with preset codes and a 15 ps phase error: phase error each reference cycle, DCO fine code, gear and lock (``make loop`` on the loop bench of 430d97e, by hand; ``python3 doc/plots/lock.py``).

.. figure:: loop_agreement.png

   Model against transistors on the loop bench's step run at tt, N = 20, from TRACK at gear 3 with a 50 ps phase step (loop bench of the clean-clone CI run of a5c959f; ``python3 doc/plots/agreement.py``).

.. figure:: deskew.png

   Residual skew against deskew window at ss, without mismatch and for 10 mismatch seeds (deskew RTL in the model on transistor delay tables and comparator offsets, spine bench of the clean-clone CI run of a5c959f; ``python3 doc/plots/deskew.py``).

.. figure:: phase_noise.png

   Closed-loop phase noise at tt, N = 20, by source (model estimate on the parameters fitted in the clean-clone CI run of b3fce04; ``make jitter``, ``python3 doc/plots/phase_noise.py``).

Open items
----------

The following are not met or not built. Each stands in the project's pending list with its reason and best figure.

- Setup slack of the logic's layout: -0.065 ns at the slow corner on the half-cycle path of the tuning word's crossing into ``div4_clk``. The crossing itself must change.
- The OpenROAD flow takes 25 minutes of wall time at four threads, against the plan's 20.
- With every wire load doubled (``make wires``) every specification row holds at every corner except two at ss: the largest fine step of the delay lines is 3.56 ps against 3, and the ripple jitter at the spine ends is 14.15 ps against 12 (model fed by transistor runs), because the spine's insertion delay grows to 630 ps.
- Supply ripple of 7 mV between 1 and 30 MHz gives 18 to 1400 ps peak to peak at the spine ends (model), because the bias regulates only below the 1 kHz corner of the header gate's filter. The specification's row at 100 MHz is met.
- The DCO drifts 141 fine units at fixed codes from -40 to 125 °C, more than the 64 units of a band, and TRACK keeps its band, so a fast temperature ramp can drop lock (auto-relock recovers it). The DCO's supply pushing at ss_cold is 0.773 %/% against 0.25.
- The duty at the trunk ends is 45.8 to 47.6 % against the stretch goal of 50 ± 2 %.
- The coarse step of the delay lines is 12.5 to 12.7 ps at ss and 7.3 ps at ff, against the plan's 8 to 12 ps.
- The ff settling run of the loop bench stops once on a time step too small at 2 ps and is repeated at 1.9 ps. The cause is not found.
