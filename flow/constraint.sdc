current_design test_ctrl

# CLOCK
create_clock -name sel -period 100 [get_ports SEL]
set_clock_uncertainty 0.2 [get_clocks sel]

# TESTER INPUTS
# TE is held for 100 ms around any SEL activity. It is timed as if it moved 10 to 40 ns after a
# rising SEL edge, so that recovery and removal at the counter are checked.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_input_delay -clock sel -max 40 [get_ports TE]
set_input_delay -clock sel -min 10 [get_ports TE]

# MUX ENABLES
# Each enable drives one mux slice, 10 fF with its wire, and must settle within half a period.
set_load 0.01 [all_outputs]
set_output_delay -clock sel -max 50 [all_outputs]
set_output_delay -clock sel -min 0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
