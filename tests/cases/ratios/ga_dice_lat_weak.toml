# planted size set for the exit status of gavrel ratios: transfer gates at the least width against a loop of two
# fingers, which D cannot write
cell = "ga_dice_lat_weak"
family = "dice"

[devices]
MNIN = { width = 0.74, fingers = 1 }
MPIN = { width = 1.12, fingers = 1 }
MNDP = { width = 0.74, fingers = 1 }
MPDP = { width = 1.12, fingers = 1 }

MNC1 = { width = 0.30, fingers = 1 }
MPC1 = { width = 0.60, fingers = 1 }
MNC2 = { width = 0.30, fingers = 1 }
MPC2 = { width = 0.60, fingers = 1 }
MNC3 = { width = 0.30, fingers = 1 }
MPC3 = { width = 0.60, fingers = 1 }
MNC4 = { width = 0.30, fingers = 1 }
MPC4 = { width = 0.60, fingers = 1 }

MNT1 = { width = 0.30, fingers = 1 }
MPT1 = { width = 0.30, fingers = 1 }
MNT2 = { width = 0.30, fingers = 1 }
MPT2 = { width = 0.30, fingers = 1 }
MNT3 = { width = 0.30, fingers = 1 }
MPT3 = { width = 0.30, fingers = 1 }
MNT4 = { width = 0.30, fingers = 1 }
MPT4 = { width = 0.30, fingers = 1 }

MPL1 = { width = 0.90, fingers = 2 }
MNL1 = { width = 0.60, fingers = 2 }
MPL2 = { width = 0.90, fingers = 2 }
MNL2 = { width = 0.60, fingers = 2 }
MPL3 = { width = 0.90, fingers = 2 }
MNL3 = { width = 0.60, fingers = 2 }
MPL4 = { width = 0.90, fingers = 2 }
MNL4 = { width = 0.60, fingers = 2 }

MNOUT = { width = 0.74, fingers = 1 }
MPOUT = { width = 1.12, fingers = 1 }
