"""Row with one input too few"""

inputs = ["A", "B"]
states = ["IQ"]
table = ["L : - : L", "H H : - : H"]
outputs = {"Z": "IQ"}
nets = {"IQ": "Z"}
