"""RSLATRX1 floorplan"""

# Output and reset inverters share their rail contacts, then the OAI21 gate in rb, Q, S order
pmos = ["MP4", "MP5", "MP1", "MP3", "MP2"]
nmos = ["MN4", "MN5", "MN1", "MN3", "MN2"]

# Spare width goes between the inverters and the gate, where both rows break.
# The rs_set_dominant reconnection (an AOI21 core) routes here too; no other setting routes both.
spare_after = 2
