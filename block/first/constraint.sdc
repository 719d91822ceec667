# First block constraints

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
# A latched alarm drives every inserted rail high, which holds the alarm detect and the latch's S,
# so the loop closes through the set arc. The arc is cut because a latched alarm holds until RST
# and no path through it has a deadline.
set_disable_timing -from S -to Q [get_cells alarm_latch]
