"""Output that names no input or state"""

inputs = ["A", "B"]
states = ["IQ"]
table = ["L L : - : L", "H H : - : H"]
outputs = {"Z": "IQ | C"}
nets = {"IQ": "Z"}
