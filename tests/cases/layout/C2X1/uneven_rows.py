"""C2X1 floorplan with a short NMOS row"""

pmos = ["MP6", "MP2", "MP1", "MP3", "MP4", "MP5"]
nmos = ["MN6", "MN2", "MN1", "MN3", "MN4"]
