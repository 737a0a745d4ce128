# planted size set of a compaction that fails: a point of a random size grid that routes in the committed order of
# ga_dice_lat_1, where the fill of a poly corner of dp and a Metal1 corner of dp close a positive cycle that joining
# the Metal1 corner does not open
cell = "ga_dice_lat_1"
family = "dice"

[devices]
MNIN = { width = 0.75, fingers = 1 }
MPIN = { width = 0.885, fingers = 1 }
MNDP = { width = 0.835, fingers = 1 }
MPDP = { width = 0.785, fingers = 1 }
MNC1 = { width = 0.375, fingers = 1 }
MPC1 = { width = 1.13, fingers = 1 }
MNC2 = { width = 0.3, fingers = 1 }
MPC2 = { width = 0.77, fingers = 1 }
MNC3 = { width = 0.45, fingers = 1 }
MPC3 = { width = 0.39, fingers = 1 }
MNC4 = { width = 0.58, fingers = 1 }
MPC4 = { width = 0.7, fingers = 1 }
MNT1 = { width = 0.595, fingers = 1 }
MPT1 = { width = 0.78, fingers = 1 }
MNT2 = { width = 0.86, fingers = 1 }
MPT2 = { width = 0.775, fingers = 1 }
MNT3 = { width = 0.34, fingers = 1 }
MPT3 = { width = 0.965, fingers = 1 }
MNT4 = { width = 0.495, fingers = 1 }
MPT4 = { width = 0.975, fingers = 1 }
MPL1 = { width = 0.42, fingers = 1 }
MNL1 = { width = 0.41, fingers = 1 }
MPL2 = { width = 1.16, fingers = 1 }
MNL2 = { width = 0.56, fingers = 1 }
MPL3 = { width = 0.57, fingers = 1 }
MNL3 = { width = 0.51, fingers = 1 }
MPL4 = { width = 1.11, fingers = 1 }
MNL4 = { width = 0.49, fingers = 1 }
MNOUT = { width = 0.34, fingers = 1 }
MPOUT = { width = 0.87, fingers = 1 }
