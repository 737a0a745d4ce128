# a series chain whose ends are T and whose middle is the wide drain of S; S goes on to two pMOS gates. The
# test keeps T on the lowest track, so the contact of S must move up its drain.
ports = ["VDD", "VSS"]
devices = [
    ["MN1", "n", "m", "A", "T", 0.30, 1],
    ["MN2", "n", "S", "A", "m", 0.96, 1],
    ["MN3", "n", "k", "B", "S", 0.96, 1],
    ["MN4", "n", "T", "B", "k", 0.30, 1],
    ["MP1", "p", "VDD", "A", "VDD", 0.60, 1],
    ["MP2", "p", "VDD", "S", "VDD", 0.60, 1],
    ["MP3", "p", "VDD", "S", "VDD", 0.60, 1],
    ["MP4", "p", "VDD", "B", "VDD", 0.60, 1],
]
n = ["MN1:s", "MN2:s", "MN3:s", "MN4:s"]
p = ["MP1:s", "MP2:s", "MP3:s", "MP4:s"]
