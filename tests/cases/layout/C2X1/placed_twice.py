"""C2X1 floorplan with MN4 in two columns"""

pmos = ["MP6", "MP2", "MP1", "MP3", "MP4", "MP5"]
nmos = ["MN6", "MN2", "MN1", "MN3", "MN4", "MN4"]
