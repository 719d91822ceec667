# First block constraints, with the alarm loop cut at one insert rail only

current_design first

# Response budget
# The block has no clock. A virtual clock bounds every path from an input to an output,
# so placement and repair see the handshake paths.
create_clock -name handshake -period 5.0
set_input_delay 0.0 -clock handshake [all_inputs]
set_output_delay 0.0 -clock handshake [all_outputs]

# Environment
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Loop cut at one of the eight insert rails only, which leaves seven loops open
set_disable_timing -from B -to X [get_cells insert_rail_a1]
