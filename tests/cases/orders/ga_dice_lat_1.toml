# per-column orders of ga_dice_lat_1 in the previous format, one entry a finger
cell = "ga_dice_lat_1"
n = ["MNIN:d", "MNDP:s", "-", "-", "-", "MNC2:s", "-", "-", "-", "MNT2:s", "-", "-", "-", "MNC4:s", "-", "-", "-", "MNT4:s", "-", "-", "-", "MNL4:d", "MNL1:s", "-", "-", "-", "MNL2:d", "MNL3:s", "-", "-", "-", "MNT3:s", "-", "-", "-", "MNC3:s", "-", "-", "-", "MNC1:d", "MNOUT:s", "-", "-", "-", "MNT1:s"]
p = ["MPIN:d", "MPDP:s", "-", "-", "-", "MPC2:s", "-", "-", "-", "MPT2:s", "-", "-", "-", "MPC4:s", "-", "-", "-", "MPT4:s", "-", "-", "-", "MPL2:d", "MPL3:s", "-", "-", "-", "MPL4:d", "MPL1:s", "-", "-", "-", "MPT3:s", "-", "-", "-", "MPT1:s", "-", "-", "-", "MPC3:d", "MPOUT:s", "-", "-", "-", "MPC1:s"]
