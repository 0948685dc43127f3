# Static reference tag comparator: a combinational a/b -> match. A virtual clock at the tag
# benches' 3 ns period bounds it; 5 fF on match (the benches' load); input transition 0.03 ns
# (20-80 %) = the benches' 50 ps linear 0-100 % edge.
current_design static_tag
create_clock -name vclk -period 3.0
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_load 0.005 [get_ports match]
set_input_transition 0.03 [all_inputs]
