# times in ps, loads in fF

# clocks
set ref_period 4000.0
set div4_period 387.2
set half_div4 [expr {$div4_period / 2.0}]

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# div4_clk reaches the DCO's top band at ff divided by 4 (10.328 GHz / 4)
# during the band search, and every register of its domain runs then
create_clock -name div4_clk -period $div4_period [get_ports div4_clk]

set_clock_uncertainty -setup 10 [all_clocks]
set_clock_uncertainty -hold 5 [all_clocks]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set ref_inputs [get_ports {early psel penable pwrite paddr[*] pwdata[*]}]
set async_inputs [get_ports {rst_n skew_early}]
set div4_outputs [get_ports {fine[*] dither}]
set ref_outputs [get_ports {prdata[*] pready pslverr bias_en band[*] n_sel[*] lock cal_fail state[*] gear[*] \
  swap coarse_a[*] fine_a[*] load_a coarse_b[*] fine_b[*] load_b delay_start}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [concat $ref_inputs $async_inputs]
set_load 2.0 [all_outputs]

set_input_delay -clock ref_clk -max [expr {0.2 * $ref_period}] $ref_inputs
set_input_delay -clock ref_clk -min 0 $ref_inputs
set_output_delay -clock ref_clk -max [expr {0.2 * $ref_period}] $ref_outputs
set_output_delay -clock ref_clk -min 0 $ref_outputs
set_output_delay -clock div4_clk -max [expr {0.2 * $div4_period}] $div4_outputs
set_output_delay -clock div4_clk -min 0 $div4_outputs

# rst_n is released through a two-flop synchroniser in each domain and
# skew_early, the comparator's sign, through two ref_clk flops, so only a
# bound of one div4_clk period is kept on their wires
set_input_delay -clock ref_clk 0 $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs $div4_period
set_false_path -hold -from $async_inputs

# crossings
# the pulse count crosses into ref_clk as Gray code, so its bits must land
# within one div4_clk period of each other
set_max_delay -ignore_clock_latency -from [get_cells u_core.u_count.gray*] \
  -to [get_cells u_core.u_count.u_sync.meta*] $div4_period
set_false_path -hold -from [get_cells u_core.u_count.gray*] -to [get_cells u_core.u_count.u_sync.meta*]

# the word's toggle is taken on the falling div4_clk edge, and the
# synchroniser flop has the following half period to settle
set_max_delay -ignore_clock_latency -from [get_cells {u_core.u_word_cdc.toggle$*}] \
  -to [get_cells {u_core.u_word_cdc.u_toggle_sync.q$*}] $half_div4
set_false_path -hold -from [get_cells {u_core.u_word_cdc.toggle$*}] -to [get_cells {u_core.u_word_cdc.u_toggle_sync.q$*}]

# word crossing at the lock rate (div4_clk 1.75 GHz)
set lock_div4_period 571.4
set half_lock_div4 [expr {$lock_div4_period / 2.0}]
set word_targets [get_cells {u_core.u_fine.fine* u_core.u_fine.fraction*}]

# The load built from the falling-edge toggle flop and the word bus are held
# to half a lock-rate period, not half of div4_clk's constrained period. A
# word change is only loaded at or below the lock rate on the kit's tables.
# In the logic bench a word captured wrong above it leaves the search's
# decisions as they were, and on a table above every band it moves one
# count by a pulse before FAIL.
#
# The load path stays within div4_clk, so its clock latencies are kept: it is
# timed like the falling-to-rising check at the lock rate, with the skew and
# setup uncertainty of the tree, and its hold check is the normal one.
set_max_delay -from [get_cells {u_core.u_word_cdc.u_toggle_sync.q$*}] -to $word_targets $half_lock_div4
set_max_delay -ignore_clock_latency -from [get_cells u_core.u_word_cdc.word*] -to $word_targets $half_lock_div4
set_false_path -hold -from [get_cells u_core.u_word_cdc.word*] -to $word_targets
