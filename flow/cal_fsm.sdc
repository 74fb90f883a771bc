# Constraints of the calibration FSM (rtl/cal_fsm.sv), read by the flow and by flow/sta.tcl.
current_design cal_fsm

# 25 MHz from the bench's 50 ohm source, with 0.5 ns edges
set clk_period 40.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 0.5 [get_ports clk]
# the source's jitter and a margin on each check
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# each port gets 20 % of the period outside the block, as in the stock designs
set io_budget [expr {0.2 * $clk_period}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {cmp_lower rst_n}]
# the trim DACs' and the detector's code buffers, about 10 fF, and as much again of wire
set_load 0.02 [all_outputs]
# the comparator strobes on cmp_clk, which rises from the falling clock edge; the FSM reads its
# decision at the next rising edge, so the comparator's budget counts from the falling edge
set_input_delay -clock clk -clock_fall -max $io_budget [get_ports cmp_lower]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp_lower]
set_output_delay -clock clk -max $io_budget [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# rst_n is asynchronous: it clears the two-register synchroniser at once, and its release reaches
# the rest of the logic only through that synchroniser. Its path to the synchroniser keeps a bound
# of half a period, with no hold check, since the release may come at any time.
set_max_delay [expr {0.5 * $clk_period}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
