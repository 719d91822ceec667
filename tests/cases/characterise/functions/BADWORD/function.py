"""Row with a word that is no level"""

inputs = ["A", "B"]
states = ["IQ"]
table = ["L Q : - : L", "H H : - : H"]
outputs = {"Z": "IQ"}
nets = {"IQ": "Z"}
