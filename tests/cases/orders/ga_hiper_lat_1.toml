# per-column orders of ga_hiper_lat_1 in the previous format, one entry a finger
cell = "ga_hiper_lat_1"
n = ["MNOUT:d", "MN3:s", "-", "-", "MN4:s", "-", "-", "-", "MN6:s", "MN5:s", "-", "-", "MNI2:s", "-", "-", "MNI1:d", "MN7:d", "MNCB:s", "-", "-", "MN2:s", "MN1:d", "MN1:s", "-", "-", "MNCA:d", "MNIN:s"]
p = ["MPOUT:d", "MP3:s", "-", "-", "MP4:s", "MP4:d", "-", "-", "MP6:d", "MP5:d", "-", "-", "MPI2:s", "-", "-", "MP7:d", "MPI1:d", "MPCB:s", "-", "-", "MP2:s", "MP1:d", "MP1:s", "-", "-", "MPCA:d", "MPIN:s"]
