"""DICE latch, transparent while GATE_N is low (the HiPeR paper's reference [10])."""

NAME = "dice"

PORTS = ("Q", "D", "GATE_N", "VDD", "VSS")
INPUTS = ("D", "GATE_N")
OUTPUTS = ("Q",)

# n1 and n3 store dn, n2 and n4 store dp, and the output inverter restores n1, so Q = D
TOPOLOGY = (
    # input inverters
    ("MNIN", "n", "dn", "D", "VSS"),
    ("MPIN", "p", "dn", "D", "VDD"),
    ("MNDP", "n", "dp", "dn", "VSS"),
    ("MPDP", "p", "dp", "dn", "VDD"),

    # clock inverters, one for each transfer gate
    ("MNC1", "n", "ckb_1", "GATE_N", "VSS"),
    ("MPC1", "p", "ckb_1", "GATE_N", "VDD"),
    ("MNC2", "n", "ckb_2", "GATE_N", "VSS"),
    ("MPC2", "p", "ckb_2", "GATE_N", "VDD"),
    ("MNC3", "n", "ckb_3", "GATE_N", "VSS"),
    ("MPC3", "p", "ckb_3", "GATE_N", "VDD"),
    ("MNC4", "n", "ckb_4", "GATE_N", "VSS"),
    ("MPC4", "p", "ckb_4", "GATE_N", "VDD"),

    # transfer gates, dn to n1 and n3, dp to n2 and n4
    ("MNT1", "n", "dn", "ckb_1", "n1"),
    ("MPT1", "p", "dn", "GATE_N", "n1"),
    ("MNT2", "n", "dp", "ckb_2", "n2"),
    ("MPT2", "p", "dp", "GATE_N", "n2"),
    ("MNT3", "n", "dn", "ckb_3", "n3"),
    ("MPT3", "p", "dn", "GATE_N", "n3"),
    ("MNT4", "n", "dp", "ckb_4", "n4"),
    ("MPT4", "p", "dp", "GATE_N", "n4"),

    # the loop: ni pulled up by n(i-1) and down by n(i+1)
    ("MPL1", "p", "n1", "n4", "VDD"),
    ("MNL1", "n", "n1", "n2", "VSS"),
    ("MPL2", "p", "n2", "n1", "VDD"),
    ("MNL2", "n", "n2", "n3", "VSS"),
    ("MPL3", "p", "n3", "n2", "VDD"),
    ("MNL3", "n", "n3", "n4", "VSS"),
    ("MPL4", "p", "n4", "n3", "VDD"),
    ("MNL4", "n", "n4", "n1", "VSS"),

    # output inverter
    ("MNOUT", "n", "Q", "n1", "VSS"),
    ("MPOUT", "p", "Q", "n1", "VDD"),
)

STORAGE = ("n1", "n2", "n3", "n4")

# storage levels while Q = 1, and the nets that the transfer gates write
STATE = {"n1": 0, "n2": 1, "n3": 0, "n4": 1}
WRITTEN = ("n1", "n2", "n3", "n4")

# column pairs that the placement search starts from. The loop stands in the middle, each column's two devices gated by
# one node, with the transfer gates of n2 and n4 on its left and those of n1 and n3 on its right, so that no node
# joins the rows inside the loop; the clock inverters stand beyond their transfer gates.
COLUMNS = (
    ("MNIN", "MPIN"),
    ("MNDP", "MPDP"),
    ("MNC2", "MPC2"),
    ("MNC4", "MPC4"),
    ("MNT2", "MPT2"),
    ("MNT4", "MPT4"),
    ("MNL4", "MPL2"),
    ("MNL1", "MPL3"),
    ("MNL2", "MPL4"),
    ("MNL3", "MPL1"),
    ("MNT3", "MPT3"),
    ("MNT1", "MPT1"),
    ("MNC3", "MPC3"),
    ("MNC1", "MPC1"),
    ("MNOUT", "MPOUT"),
)
