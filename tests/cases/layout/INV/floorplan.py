"""INV floorplan"""

pmos = ["MP1"]
nmos = ["MN1"]
