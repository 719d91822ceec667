"""DRORX1 floorplan"""

# Double height, composed of blocks
rows = 2
width = 42

blocks = {
    "C2X1": "../C2X1/floorplan.py",
    "OR5": {
        "pmos": ["MP6", "MP5", "MP4", "MP3", "MP2", "MP1"],
        "nmos": ["MN6", "MN5", "MN4", "MN3", "MN2", "MN1"],
        "spare_after": 5,
    },
}

# Blocks from left to right in each half
lower = ["xalarma", "xm00", "xor0", "xm11"]
upper = ["xalarmb", "xm10", "xor1", "xm01"]

# Sites where nets cross the middle rail in GatPoly
crossings = [9, 19, 20, 21, 31, 32, 33]

# Block whose pin bar carries each port
pins = {"A0": "xalarma", "A1": "xm10", "B0": "xm00", "B1": "xalarmb", "Z0": "xor0", "Z1": "xor1"}
flipped = ["xalarmb", "xor0", "xor1", "xm01"]
