# Timing constraints of wraref_trimreg: one clock CLK at 50 MHz.
current_design wraref_trimreg

set clk_period 20.0
set io_pct 0.2

create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# the pins are driven and loaded as by ordinary cells beside the block
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# every input, RST_N included, arrives 20 % of the period after CLK, and every output is
# wanted 20 % of the period before it. TEST_EN and TEST_CODE reach TRIM through the mux
# alone; that combinational path is left to these budgets (4 ns in, 4 ns out, 12 ns inside).
set io_delay [expr {$clk_period * $io_pct}]
set_input_delay  $io_delay -clock CLK [all_inputs -no_clocks]
set_output_delay $io_delay -clock CLK [all_outputs]

# RST_N is asynchronous: its assertion clears the synchroniser at any time, and its release
# reaches the rest of the block only through reset_sync, so it gets a bound instead of a clocked check.
# Exception: the assertion must reach the two synchroniser flops within one period of the edge its input delay counts from, clock latency aside.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports RST_N]
# Exception: no removal check from RST_N, because a release near the clock edge is resolved by the two-flop synchroniser.
set_false_path -hold -from [get_ports RST_N]
