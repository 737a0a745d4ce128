"""HiPeR-CG latch, transparent while GATE_N is low (the HiPeR paper, Section 5)."""

from gavrel.circuits import hiper

NAME = "hipercg"

PORTS = hiper.PORTS
INPUTS = hiper.INPUTS
OUTPUTS = hiper.OUTPUTS

# rows of the HiPeR latch that change: I1 becomes a C-element of int3, int1a and int1b, I2 a C-element of int2 and
# qint, and MN10 cuts the output C-element's pull-down while the latch is transparent
CHANGED = {
    "MPI2": ("MPI2", "p", "i2p", "int2", "VDD"),
    "MNI2": ("MNI2", "n", "i2n", "int2", "VSS"),
    "MP7": ("MP7", "p", "int2", "int1a", "i1p"),
    "MN7": ("MN7", "n", "i1n", "int1b", "VSS"),
    "MN6": ("MN6", "n", "cn", "int1b", "cm"),
}
ADDED_AFTER = {
    "MPI2": (("MP8", "p", "int3", "qint", "i2p"), ("MN8", "n", "int3", "qint", "i2n")),
    "MN6": (("MN10", "n", "cm", "GATE_N", "VSS"),),
}
TOPOLOGY = tuple(row for old in hiper.TOPOLOGY for row in (CHANGED.get(old[0], old),) + ADDED_AFTER.get(old[0], ()))

STORAGE = hiper.STORAGE
STATE = hiper.STATE
WRITTEN = hiper.WRITTEN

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
