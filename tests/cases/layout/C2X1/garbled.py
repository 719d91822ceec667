"""C2X1 floorplan cut off in the middle of a list"""

pmos = ["MP6", "MP2", "MP1", "MP3",
nmos = ["MN6", "MN2", "MN1", "MN3", "MN4", "MN5"]
