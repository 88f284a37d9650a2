# ==============================================================================
# constraint.sdc  timing of crest_vote_bus
# ==============================================================================

set clk_period 5.0

create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay  [expr {0.2 * $clk_period}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
