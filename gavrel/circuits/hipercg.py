"""HiPeR-CG latch, transparent while GATE_N is low (the HiPeR paper, Section 5)."""

NAME = "hipercg"

PORTS = ("Q", "D", "GATE_N", "VDD", "VSS")
INPUTS = ("D", "GATE_N")
OUTPUTS = ("Q",)

# the HiPeR latch with int2 and int3 each driven by a C-element, and the output pull-down cut while transparent
TOPOLOGY = (
    # input inverter
    ("MNIN", "n", "dn", "D", "VSS"),
    ("MPIN", "p", "dn", "D", "VDD"),

    # clock inverters, one for each write path
    ("MNCA", "n", "ckb_a", "GATE_N", "VSS"),
    ("MPCA", "p", "ckb_a", "GATE_N", "VDD"),
    ("MNCB", "n", "ckb_b", "GATE_N", "VSS"),
    ("MPCB", "p", "ckb_b", "GATE_N", "VDD"),

    # TG1 and TG2
    ("MN1", "n", "dn", "ckb_a", "qint"),
    ("MP1", "p", "dn", "GATE_N", "qint"),
    ("MN2", "n", "dn", "ckb_b", "int2"),
    ("MP2", "p", "dn", "GATE_N", "int2"),

    # I2 with MP8 and MN8, a C-element of int2 and qint
    ("MPI2", "p", "i2p", "int2", "VDD"),
    ("MP8", "p", "int3", "qint", "i2p"),
    ("MN8", "n", "int3", "qint", "i2n"),
    ("MNI2", "n", "i2n", "int2", "VSS"),

    # I1 with MP7 and MN7, a C-element of int3, int1a and int1b
    ("MPI1", "p", "i1p", "int3", "VDD"),
    ("MP7", "p", "int2", "int1a", "i1p"),
    ("MNI1", "n", "int2", "int3", "i1n"),
    ("MN7", "n", "i1n", "int1b", "VSS"),

    # int1a and int1b, MN3 over MP3 and MP4 over MN4
    ("MP3", "p", "int1a", "int2", "VDD"),
    ("MN3", "n", "int1a", "qint", "VSS"),
    ("MP4", "p", "int1b", "qint", "VDD"),
    ("MN4", "n", "int1b", "int2", "VSS"),

    # output C-element, its pull-down cut by MN10 while transparent
    ("MP5", "p", "cp", "int1a", "VDD"),
    ("MP6", "p", "qint", "int3", "cp"),
    ("MN5", "n", "qint", "int3", "cn"),
    ("MN6", "n", "cn", "int1b", "cm"),
    ("MN10", "n", "cm", "GATE_N", "VSS"),

    # output inverter
    ("MNOUT", "n", "Q", "qint", "VSS"),
    ("MPOUT", "p", "Q", "qint", "VDD"),
)

STORAGE = ("qint", "int2", "int3", "int1a", "int1b")

# storage levels while Q = 1, and the nets that the transfer gates write
STATE = {"qint": 0, "int2": 0, "int3": 1, "int1a": 1, "int1b": 1}
WRITTEN = ("qint", "int2")

# column pairs that the placement search starts from, nMOS and pMOS device of each; fingers add columns
COLUMNS = (
    ("MNOUT", "MPOUT"),
    ("MN3", "MP3"),
    ("MN4", "MP4"),
    ("MN10", None),
    ("MN6", "MP5"),
    ("MN5", "MP6"),
    ("MN8", "MP8"),
    ("MNI2", "MPI2"),
    ("MNI1", "MP7"),
    ("MN7", "MPI1"),
    ("MNCB", "MPCB"),
    ("MN2", "MP2"),
    ("MN1", "MP1"),
    ("MNCA", "MPCA"),
    ("MNIN", "MPIN"),
)
