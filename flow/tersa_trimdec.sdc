# Timing of the trim decoder for the stock flow

current_design tersa_trimdec

# The bin and offset code are written once at wafer probe and then held, so no path of the
# decoder is ever used at speed. We time it against a 100 ns virtual clock, which bounds how
# long the trim banks wait for a new code and is far shorter than the wait between writing a
# code and measuring the channel at probe.
set period 100.0
create_clock -name probe -period $period

# ports
set_input_delay [expr {0.2 * $period}] -clock probe [all_inputs]
set_output_delay [expr {0.2 * $period}] -clock probe [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Each output carries up to 9 um2 of switch gate (TB3) and a wire across the macro, so all of
# them are loaded with 0.1 pF.
set_load 0.1 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
