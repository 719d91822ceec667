"""DRORX1 function"""

import itertools

inputs = ["A0", "A1", "B0", "B1"]

# Minterm and alarm C-elements, each on its two inputs
pairs = {
    "m00": ("A0", "B0"),
    "m01": ("A0", "B1"),
    "m10": ("B0", "A1"),
    "m11": ("A1", "B1"),
    "alarm_a": ("A1", "A0"),
    "alarm_b": ("B0", "B1"),
}
states = list(pairs)

# One row for each input code, since every C-element holds on disagreeing inputs
table = []
for code in itertools.product("LH", repeat=len(inputs)):
    level = dict(zip(inputs, code))
    after = [level[a] if level[a] == level[b] else "N" for a, b in pairs.values()]
    table.append(f"{' '.join(code)} : {' '.join('-' * len(states))} : {' '.join(after)}")

outputs = {
    "Z0": "m00 | alarm_a | alarm_b",
    "Z1": "m01 | m10 | m11 | alarm_a | alarm_b",
}

# Net of the extracted netlist that carries each state
nets = {name: name for name in states}

# Dual-rail pairs, rail 0 then rail 1
rails = {"A": ("A0", "A1"), "B": ("B0", "B1"), "Z": ("Z0", "Z1")}

# Nets that take each other's role from one data code to the next
mirrors = {
    "minterms": ["m00", "m01", "m10", "m11"],
    "A": ["A0", "A1"],
    "B": ["B0", "B1"],
    "Z": ["Z0", "Z1"],
    "alarms": ["alarm_a", "alarm_b"],
}
