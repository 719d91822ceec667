"""C2X1 function"""

inputs = ["A", "B"]

# Z follows A and B when they agree and holds otherwise
states = ["IQ"]
table = [
    "L L : - : L",
    "H H : - : H",
    "L H : - : N",
    "H L : - : N",
]
outputs = {"Z": "IQ"}

# Net of the extracted netlist that carries each state
nets = {"IQ": "Z"}
