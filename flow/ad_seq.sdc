# ----------------------------------------------------------------------------
# ad_seq.sdc  Hop sequencer timing constraints, 100 MHz
# ----------------------------------------------------------------------------

current_design ad_seq

# clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# ports
set_input_delay  2.0 -clock clk [get_ports {rst_n req req_lo trip}]
set_output_delay 2.0 -clock clk [get_ports {sel_lo fire ready reject err}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n req req_lo trip}]
set_load 0.01 [get_ports {sel_lo fire ready reject err}]

# TRIP comes from the timer comparator with no relation to the clock, so
# its first synchroniser stage is left untimed.
set_false_path -from [get_ports trip]
