# Timing constraints of the proof block, shared by place and route (flow/pnr.tcl) and the
# sign-off STA at both corners (flow/sta.tcl): a 10 ns clock, inputs and outputs 2 ns from
# the edge.
create_clock -name clk -period 10 [get_ports CLK]
set_input_delay 2 -clock clk [delete_from_list [all_inputs] [get_ports CLK]]
set_output_delay 2 -clock clk [all_outputs]
