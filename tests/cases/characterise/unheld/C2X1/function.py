"""C2X1 with a wrong statetable"""

inputs = ["A", "B"]

# A and B high hold Z, which the cell cannot do
states = ["IQ"]
table = [
    "L L : - : L",
    "H H : - : N",
    "L H : - : N",
    "H L : - : N",
]
outputs = {"Z": "IQ"}

nets = {"IQ": "Z"}
