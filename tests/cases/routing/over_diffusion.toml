# P joins both ends of a four-high nMOS stack and Q both ends of a pMOS stack, both at the widest fingers,
# so that only the gate track (1.71 um) lies off the diffusion. G1 joins the outer gates across G2, whose
# gates sit between them, and can only do so on Metal1, on a track.
ports = ["VDD", "VSS"]
devices = [
    ["MN1", "n", "a", "G1", "P", 0.96, 1],
    ["MN2", "n", "b", "G2", "a", 0.96, 1],
    ["MN3", "n", "c", "G2", "b", 0.96, 1],
    ["MN4", "n", "P", "G1", "c", 0.96, 1],
    ["MP1", "p", "d", "G1", "Q", 1.24, 1],
    ["MP2", "p", "e", "G2", "d", 1.24, 1],
    ["MP3", "p", "f", "G2", "e", 1.24, 1],
    ["MP4", "p", "Q", "G1", "f", 1.24, 1],
]
n = ["MN1:s", "MN2:s", "MN3:s", "MN4:s"]
p = ["MP1:s", "MP2:s", "MP3:s", "MP4:s"]
