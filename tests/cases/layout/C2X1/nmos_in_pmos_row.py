"""C2X1 floorplan with MN5 and MP5 swapped between the rows"""

pmos = ["MP6", "MP2", "MP1", "MP3", "MP4", "MN5"]
nmos = ["MN6", "MN2", "MN1", "MN3", "MN4", "MP5"]
