# one inverter with pins A and Y: the cell is three columns wide, and a pin run needs five
ports = ["Y", "A", "VDD", "VSS"]
inputs = ["A"]
outputs = ["Y"]
devices = [
    ["MN1", "n", "Y", "A", "VSS", 0.74, 1],
    ["MP1", "p", "Y", "A", "VDD", 1.12, 1],
]
n = ["MN1:s"]
p = ["MP1:s"]
