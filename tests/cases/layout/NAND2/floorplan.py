"""NAND2 floorplan"""

pmos = ["MP1", "MP2"]
nmos = ["MN1", "MN2"]
