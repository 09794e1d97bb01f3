# CLOCKS
create_clock -name clk -period 200 [get_ports clk]
create_clock -name tck -period 50 [get_ports tck]

# tcs_n also enables the shift register of the tck domain. The capture clock is
# defined on the capture flops' clock pins rather than on the port, because from
# the port it runs through that enable into tck data pins, which the resizer
# then takes for clock pins and leaves without hold repair. Its insertion delay
# is left out, which only the paths among the capture flops see. Words are at
# least four clk periods apart, which sets the period.
create_clock -name tcs -period 800 \
    [get_pins -of_objects [get_nets tcs_n] -filter "is_register_clock == 1"]

# tck is still when tcs_n rises, and clk reads the captured word only after
# capture_toggle has passed its two-flop synchroniser, so no crossing has a
# timing relation to keep.
set_clock_groups -asynchronous -group clk -group tck -group tcs

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

set_input_delay -clock tck -max 10 [get_ports {tdi tcs_n}]
set_input_delay -clock tck -min 0 [get_ports {tdi tcs_n}]
set_input_delay -clock clk -max 40 [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]

set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 40 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# FANOUT
# The kit's Liberty gives no max_fanout, so without this limit the fanout check would judge nothing.
set_max_fanout 10 [current_design]
