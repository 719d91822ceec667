"""C2P1X1 function"""

inputs = ["A", "BP"]

# BP acts on the rising edge only, so Z' = A & (BP | Z)
states = ["IQ"]
table = [
    "L - : - : L",
    "H H : - : H",
    "H L : - : N",
]
outputs = {"Z": "IQ"}

# Net of the extracted netlist that carries each state
nets = {"IQ": "Z"}
