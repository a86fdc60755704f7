# bound_ctrl constraints

current_design bound_ctrl

# Virtual clock
# Every input is static and the block has no register, so a 1 us clock only bounds the port-to-port paths.
create_clock -name virtual_clock -period 1000

set_input_delay 0 -clock virtual_clock [all_inputs]
set_output_delay 0 -clock virtual_clock [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
