# haglane logic constraints, in ps and fF

current_design haglane_logic

# clocks
set tx_period 500
set rx_period 500

create_clock -name tx -period $tx_period [get_ports clk_tx]
create_clock -name rx -period $rx_period [get_ports clk_rx]

# The word clocks come from dividers outside the logic, each clocked by its domain's 2 GHz clock,
# so each is a generated clock of that port.
create_generated_clock -name tx_word -source [get_ports clk_tx] -divide_by 2 [get_ports clk_tx_word]
create_generated_clock -name rx_word -source [get_ports clk_rx] -divide_by 2 [get_ports clk_rx_word]

# The dividers' clock to output (divider2 bench, 16.5 ps at ff and 32.5 ps at ss) delays each word
# clock behind its 2 GHz clock.
set_clock_latency -source -early 16 [get_clocks {tx_word rx_word}]
set_clock_latency -source -late 33 [get_clocks {tx_word rx_word}]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# retimed RX words
# The retime flops launch each word on the same 2 GHz phase as clk_rx at this port, so the logic
# gets the whole cycle less their clock to Q (retime bench, 51.0 ps at ss and 27.7 ps at ff).
set rx_words [get_ports rx_word*]
set_input_delay -clock rx -max 51 $rx_words
set_input_delay -clock rx -min 27 $rx_words

# TX words to the serializers
# The serializers' first latches close on the fall of ck2, which is clk_tx at this port, and need
# the dlatch setup of 27.7 ps at ss before it.
set tx_words [get_ports {tx_word* clock_word*}]
set_output_delay -clock tx -clock_fall -max 28 $tx_words
set_output_delay -clock tx -clock_fall -min 0 $tx_words

# host side
# Host ports get a fifth of the word period on the outside, as in the flow's own small designs.
set host_delay [expr {0.2 * 2 * $tx_period}]
set_input_delay -clock tx_word $host_delay [get_ports {tx_data* reg_write reg_read reg_addr* reg_wdata*}]
set_output_delay -clock tx_word $host_delay [get_ports {reg_rdata* busy done}]
set_output_delay -clock rx_word $host_delay [get_ports rx_data*]

# analog settings
# The deskew lines take their control bits straight from registers. The deskew bench shows that
# bits skewed by 130 ps in either order do no harm, so each bit must leave within 100 ps of its
# register's clock, which leaves 30 ps for the wires outside.
set_max_delay 100 -ignore_clock_latency -from [get_clocks tx_word] -to [get_ports {deskew_c* deskew_g*}]

# The other settings only change while no window is counted, and settle words follow each change,
# so half a word period is ample.
set_max_delay 500 -ignore_clock_latency -from [get_clocks tx_word] \
  -to [get_ports {vref* trim_even* trim_odd* clock_vref* segments* cal rx_reset}]

# crossings
# The TX and RX domains have no fixed phase. Counts and window settings cross under a request and
# acknowledge handshake whose toggles pass two-flop synchronisers, and the RX reset is released
# through its own synchroniser, so no hold check applies. The bound keeps every crossing within a
# word period, well inside the two synchroniser cycles that the handshake waits.
set tx_clocks [get_clocks {tx tx_word}]
set rx_clocks [get_clocks {rx rx_word}]
set_max_delay 1000 -ignore_clock_latency -from $tx_clocks -to $rx_clocks
set_max_delay 1000 -ignore_clock_latency -from $rx_clocks -to $tx_clocks
set_false_path -hold -from $tx_clocks -to $rx_clocks
set_false_path -hold -from $rx_clocks -to $tx_clocks

# The duty-cycle detector's bit has no clock and enters through a two-flop synchroniser, and the
# sequencer reads it only after a dwell.
set_false_path -from [get_ports duty_high]

# The reset asserts asynchronously and is released through a synchroniser in each domain.
set_max_delay 1000 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
