"""RSLATRX1 floorplan"""

# R inverter, output inverter, then the OAI21 gate in rb, Q, S order
# The R inverter stands at the left end so that Q's diffusion lies inside the cell, clear of the
# side where the router's Via1 pads on Q would come too near a neighbour.
pmos = ["MP5", "MP4", "MP1", "MP3", "MP2"]
nmos = ["MN5", "MN4", "MN1", "MN3", "MN2"]

# Spare width goes between the output inverter and the gate, where both rows break.
# The rs_set_dominant reconnection (an AOI21 core) routes here too.
spare_after = 2
