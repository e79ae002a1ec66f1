# Decoder constraints at one corner; lawn/flow.py fills in lawn_clock's simulated delays
current_design lawn_decoder

set period 10.0

# clocks: the pin, the register's clkd, and the latches' clkl
create_clock -name clk_pin -period $period -waveform {0 5}
create_clock -name clk -period $period -waveform {0 5} [get_ports clk]
set_clock_latency -source -rise @CLKD_RISE@ [get_clocks clk]
set_clock_latency -source -fall @CLKD_FALL@ [get_clocks clk]

# The latches open when clkl falls, and are closed once the local clock clki in each driver has risen after clkl rises.
create_clock -name clk_latch -period $period -waveform {0 5}
set_clock_latency -source -rise @LATCH_CLOSE@ [get_clocks clk_latch]
set_clock_latency -source -fall @LATCH_OPEN@ [get_clocks clk_latch]

# code and rst_n change within the 100 ps falling edge of the pin clock
set inputs [get_ports {code[*] rst_n}]
set_input_delay -clock clk_pin -clock_fall -max 0.1 $inputs
set_input_delay -clock clk_pin -clock_fall -min 0.0 $inputs
set_input_transition 0.1 $inputs

# therm and bin settle before the latches open, and hold until they have closed
set outputs [get_ports {therm[*] bin[*]}]
set_output_delay -clock clk_latch -clock_fall -max 0.0 $outputs
set_output_delay -clock clk_latch -min 0.0 -add_delay $outputs
# each output drives one driver input and its route, estimated
set_load 0.01 $outputs

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay
