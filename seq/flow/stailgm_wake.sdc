# Constraints of the wake sequencer: 50 MHz CLK, 0.5 ns bench edges, the analog loads, 5 % derate.
create_clock -name clk -period 20.0 [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]
set_input_transition 0.5 [get_ports {CLK EN VDD_OK}]

# EN and VDD_OK are asynchronous: with them every register resets, the clock is gated and SLEEP driven; the
# synchroniser's first register is the one that resolves their release, so no path from them is timed.
set_false_path -from [get_ports {EN VDD_OK}]

# READY is read by the tile on CLK; PWR, FASTC, FAST and CLAMP drive the analog switches and level shifters.
set_output_delay 4.0 -clock clk [get_ports {READY PWR PWR_B FASTC FASTC_B FAST FAST_B CLAMP CLAMP_B}]

set_load 0.300 [get_ports SLEEP]
set_load 0.010 [get_ports SLEEP_B]
set_load 0.020 [get_ports {PWR PWR_B FASTC FASTC_B FAST FAST_B}]
set_load 0.030 [get_ports {CLAMP CLAMP_B}]
set_load 0.005 [get_ports READY]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
