# planted size set of the poly join: a point of the held-out size grid that routes in the committed order of
# ga_hiper_lat_1 and, as drawn before the join was mended, left one Gat.a marker in the kit's deck
cell = "ga_hiper_lat_1"
family = "hiper"

[devices]
MNIN = { width = 0.74, fingers = 1 }
MPIN = { width = 0.56, fingers = 1 }
MNCA = { width = 0.37, fingers = 1 }
MPCA = { width = 0.84, fingers = 1 }
MNCB = { width = 0.37, fingers = 1 }
MPCB = { width = 0.84, fingers = 1 }

MN1 = { width = 0.45, fingers = 2 }
MP1 = { width = 0.60, fingers = 2 }
MN2 = { width = 0.60, fingers = 1 }
MP2 = { width = 0.60, fingers = 1 }

MPI2 = { width = 0.90, fingers = 1 }
MNI2 = { width = 0.375, fingers = 1 }
MPI1 = { width = 0.75, fingers = 1 }
MP7 = { width = 0.75, fingers = 1 }
MNI1 = { width = 0.30, fingers = 1 }
MN7 = { width = 0.30, fingers = 1 }

MP3 = { width = 0.45, fingers = 1 }
MN3 = { width = 0.45, fingers = 1 }
MP4 = { width = 0.30, fingers = 2 }
MN4 = { width = 0.375, fingers = 1 }

MP5 = { width = 0.30, fingers = 1 }
MP6 = { width = 0.30, fingers = 1 }
MN5 = { width = 0.30, fingers = 1 }
MN6 = { width = 0.30, fingers = 1 }

MNOUT = { width = 0.555, fingers = 1 }
MPOUT = { width = 1.24, fingers = 1 }
