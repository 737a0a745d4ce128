# twelve nMOS drains joined in nested pairs, so that six nets cross the middle of the cell one above another
ports = ["G", "VDD", "VSS"]
inputs = ["G"]
devices = [
    ["MNL1", "n", "X1", "G", "VSS", 0.30, 1],
    ["MNL2", "n", "X2", "G", "VSS", 0.30, 1],
    ["MNL3", "n", "X3", "G", "VSS", 0.30, 1],
    ["MNL4", "n", "X4", "G", "VSS", 0.30, 1],
    ["MNL5", "n", "X5", "G", "VSS", 0.30, 1],
    ["MNL6", "n", "X6", "G", "VSS", 0.30, 1],
    ["MNR6", "n", "X6", "G", "VSS", 0.30, 1],
    ["MNR5", "n", "X5", "G", "VSS", 0.30, 1],
    ["MNR4", "n", "X4", "G", "VSS", 0.30, 1],
    ["MNR3", "n", "X3", "G", "VSS", 0.30, 1],
    ["MNR2", "n", "X2", "G", "VSS", 0.30, 1],
    ["MNR1", "n", "X1", "G", "VSS", 0.30, 1],
]
n = ["MNL1:d", "MNL2:s", "-", "MNL3:d", "MNL4:s", "-", "MNL5:d", "MNL6:s", "-", "MNR6:d", "MNR5:s", "-", "MNR4:d", "MNR3:s", "-", "MNR2:d", "MNR1:s"]
p = []
