# Row-cell block: combinational. A virtual clock at the study's 2 ns read cycle bounds
# clk/en -> pre; each precharge output carries the 64-word column's estimated precharge load
# (keeperbench.cells.rowcell.column_precharge_load(): 0.0404 pF), the inverted output a kit inverter's worth.
current_design okb_row_block
set clk_period 2.0
create_clock -name vclk -period $clk_period
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.042 [get_ports {pre[*]}]
set_load 0.005 [get_ports pre_b]
set_load 0.02 [get_ports {sel[*]}]
