"""RSLATRX1 function"""

inputs = ["S", "R"]

# Reset wins, so Q' = !R & (S | Q)
states = ["IQ"]
table = [
    "- H : - : L",
    "H L : - : H",
    "L L : - : N",
]
outputs = {"Q": "IQ"}

# Net of the extracted netlist that carries each state
nets = {"IQ": "Q"}
