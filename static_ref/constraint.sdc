# Static reference read column: the read path sel -> driver -> rs -> q is combinational, and so
# is latch Q -> q; the write enables wwl open the latches (no clock is defined on them, so STA
# leaves the latches unclocked). A virtual clock at the columns' 6 ns read cycle bounds the
# inputs -> q; the 5 fF load is the benches' output load. Input transition 0.03 ns (20-80 %,
# the kit Liberty's slew points) = the benches' 50 ps 0-100 % linear ramp.
current_design static_ref_column
set clk_period 6.0
create_clock -name vclk -period $clk_period
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_load 0.005 [get_ports q]
set_input_transition 0.03 [all_inputs]
