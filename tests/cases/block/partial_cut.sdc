# First block constraints, with the alarm loops cut at one insert rail only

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

# Loop cuts
# The enable loop is cut as in the block, and the alarm loops at one of the 32 insert rails only,
# which leaves the alarm loops through the other 31 open.
set_disable_timing -from A -to Y [get_cells {enable_in_a_lo enable_in_a_hi enable_in_b_lo enable_in_b_hi}]
set_disable_timing -from B -to X [get_cells insert_a1_0]
