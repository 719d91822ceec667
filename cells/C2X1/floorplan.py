"""C2X1 floorplan"""

# Output inverter, series stack, then the Z-gated keeper
pmos = ["MP6", "MP2", "MP1", "MP3", "MP4", "MP5"]
nmos = ["MN6", "MN2", "MN1", "MN3", "MN4", "MN5"]

# Spare width goes between columns 3 and 4, where the feedback crosses
spare_after = 3
