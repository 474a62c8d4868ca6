current_design tx_logic

# CLOCK
# The platform takes the synthesis delay target from clk_period.
set clk_period 3.765
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT GROUPS
set async_inputs [get_ports {rst_n vdd_good vcc_good}]
set word_inputs [get_ports {word_in[*] loop_word[*] cmp}]
set bus_inputs [get_ports {bus_addr[*] bus_wdata[*] bus_write}]

# ELECTRICAL
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# REGISTER BUS AND OUTPUTS
set code_outputs [get_ports {bus_rdata[*] ckw busy mod[*] tap[*] bias[*] bias_en dcci[*] dccq[*] thr[*]}]
set_input_delay -clock clk -max 1.5 $bus_inputs
set_input_delay -clock clk -min 0.2 $bus_inputs
set_output_delay -clock clk -max 1.5 $code_outputs
set_output_delay -clock clk -min 0.0 $code_outputs

# SLICE DATA
# d leaves on the falling clk edge. The tree takes every bit when d changes at its pins from
# window_early to window_late ns about the ck265 rise (the narrowest window of the four locked
# corners), and the rise of clk may lie from clock_lead ns before to clock_lag ns after that
# rise. Both delays refer to the falling clk edge, so d must change between -min and
# period - max ns after it.
set window_early -1.73
set window_late 1.06
set clock_lead 0.2
set clock_lag 1.0
set slice_data [get_ports {d[*]}]
set_output_delay -clock clk -clock_fall -max [expr {$clk_period / 2 - $window_late + $clock_lag}] $slice_data
set_output_delay -clock clk -clock_fall -min [expr {-$clock_lead - $window_early - $clk_period / 2}] $slice_data

# WORD-RATE INPUTS
# The word source and the comparator run on ckw, which rises on every tick edge, and the logic
# samples these ports only on the next tick edge, two clk periods later.
set_input_delay -clock clk -max 3.0 $word_inputs
set_input_delay -clock clk -min 0.2 $word_inputs
set_multicycle_path 2 -setup -from $word_inputs
set_multicycle_path 1 -hold -from $word_inputs

# ASYNCHRONOUS INPUTS
# Reset and the supply flags enter through two-flop synchronisers, so they keep a delay bound
# but no hold check.
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay -ignore_clock_latency $clk_period -from $async_inputs
set_false_path -hold -from $async_inputs

# PRBS CHECKER
# The registered word, its flags, the history bits, the word's error count and the error count
# move only on tick edges. A clear written on any other edge waits in check.clearing, which stays
# single-cycle.
set check_registers [get_cells {check.received* check.taken* check.history* check.primed* check.word_errors* check.errors*}]
set check_counts [get_cells {check.word_errors* check.errors*}]
set_multicycle_path 2 -setup -from $check_registers -to $check_counts
set_multicycle_path 1 -hold -from $check_registers -to $check_counts

# WORD-RATE CONTROL
# Every register of the sequencer, the trip search, the duty-cycle loop and the self-test loads
# only on a tick edge, so a value launched by one tick is used at the next, two clk periods later.
set word_registers [get_cells {sequencer.* search.* loop.* test.*}]
set_multicycle_path 2 -setup -from $word_registers -to $word_registers
set_multicycle_path 1 -hold -from $word_registers -to $word_registers
