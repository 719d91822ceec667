"""C2P1X1 floorplan"""

# Output inverter, then the OAI21 gate in A, Z, BP order
pmos = ["MP4", "MP1", "MP3", "MP2"]
nmos = ["MN4", "MN1", "MN3", "MN2"]

# Spare width goes between the inverter and the gate, where the NMOS diffusion breaks.
# The c2p1_swapped reconnection (A and BP exchanged) routes here too.
spare_after = 1
