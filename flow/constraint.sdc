# Nasrel logic constraints, in the ASAP7 Liberty's units: ps and fF.

current_design nasrel_logic

# The reference, 312.5 MHz.
set ref_period 3200.0
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# The divider output clocks the Gray edge counter. Band 7 tops out at 6.8 GHz
# (fast, -40 C, top of the vint window), 850 MHz at N = 8; 880 ps is a little
# faster, for vint beyond the window.
set div_period 880.0
create_clock -name div -period $div_period [get_ports div]

# Register port and analog pins: a fifth of the reference period outside.
set io_delay [expr {$ref_period * 0.2}]
set_input_delay $io_delay -clock ref_clk [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_output_delay $io_delay -clock ref_clk [all_outputs]
set_load 2.0 [all_outputs]

# rst_n is asynchronous: each domain releases it through its own two-flop synchroniser.
set_false_path -from [get_ports rst_n]

# Gray count into the reference domain's first synchroniser flop: one bit moves
# per divider edge, so the bits need only arrive within one divider period of
# each other; hold across the two clocks has no meaning.
set_max_delay $div_period -ignore_clock_latency -from [get_clocks div] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks div] -to [get_clocks ref_clk]

# The specification's 5% derate on every delay.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
