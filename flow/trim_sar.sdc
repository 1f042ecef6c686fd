# ------------------------------------------------------------------------------
# trim_sar.sdc  timing constraints of the trim search
# ------------------------------------------------------------------------------
current_design trim_sar

set period_ns 1000.0
set io_delay_ns 100.0

create_clock -name clk -period $period_ns [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

set_input_delay  $io_delay_ns -clock clk [get_ports {rst_n start wake}]
set_output_delay $io_delay_ns -clock clk [all_outputs]

set_max_transition 1.5 [current_design]
