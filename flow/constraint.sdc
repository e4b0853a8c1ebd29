current_design virlo_ctrl

# CLOCKS
set clk_period 30517.6
create_clock -name CLK -period $clk_period [get_ports CLK]

# Each comparator output clocks its own capture flops on both edges. They are
# declared as clocks, not false-pathed, so the capture flops keep a built tree
# and their clock pins stay checked for slew and pulse width. Their only
# crossings into CLK are the capture outputs, which go through the two-flop
# synchroniser, and the clear, which is released from a CLK flop, so the three
# clocks are put in asynchronous groups.
create_clock -name CMP0 -period 1000000 [get_ports {CMP[0]}]
create_clock -name CMP1 -period 1000000 [get_ports {CMP[1]}]
set_clock_groups -asynchronous -group CLK -group CMP0 -group CMP1

# PORTS
# EN, BIAS_OK and HOLD are asynchronous and each enters a synchroniser. The
# delays only keep those first stages timed against CLK.
set io_delay [expr {0.2 * $clk_period}]
set data_inputs [get_ports {EN BIAS_OK HOLD[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay $io_delay -clock CLK $data_inputs
set_output_delay $io_delay -clock CLK [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
