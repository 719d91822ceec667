"""One state that reads another"""

inputs = ["A"]
states = ["P", "Q"]
table = ["L : - - : L L", "H : L - : H L", "H : H - : H H"]
outputs = {"Z": "Q"}
nets = {"P": "p", "Q": "Z"}
