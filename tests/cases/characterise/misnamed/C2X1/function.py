"""C2X1 whose state names a net the netlist does not have"""

inputs = ["A", "B"]

states = ["IQ"]
table = [
    "L L : - : L",
    "H H : - : H",
    "L H : - : N",
    "H L : - : N",
]
outputs = {"Z": "IQ"}

nets = {"IQ": "iq"}
