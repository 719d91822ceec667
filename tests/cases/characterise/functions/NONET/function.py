"""State without a net"""

inputs = ["A", "B"]
states = ["IQ"]
table = ["L L : - : L", "H H : - : H"]
outputs = {"Z": "IQ"}
nets = {}
