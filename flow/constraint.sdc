current_design wraref_trimreg

set clk_period 20.0
set io_pct 0.2

# clock
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# pin drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# io budgets of 20 % of the period, RST_N included
# the combinational path from TEST_EN and TEST_CODE through the mux to TRIM is covered by
# these budgets alone, which leave it 12 ns inside the block.
set io_delay [expr {$clk_period * $io_pct}]
set_input_delay  $io_delay -clock CLK [all_inputs -no_clocks]
set_output_delay $io_delay -clock CLK [all_outputs]

# RST_N clears the synchroniser asynchronously, so its assertion is bounded to one period
# (clock latency aside) instead of getting a clocked check.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports RST_N]

# no removal check on RST_N, because the two-flop synchroniser resolves a release near the clock edge.
set_false_path -hold -from [get_ports RST_N]
