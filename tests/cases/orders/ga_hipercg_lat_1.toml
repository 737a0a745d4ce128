# per-column orders of ga_hipercg_lat_1 in the previous format, one entry a finger
cell = "ga_hipercg_lat_1"
n = ["MNOUT:d", "MN3:s", "-", "-", "-", "-", "MN10:s", "-", "MN4:s", "-", "-", "-", "-", "MN6:s", "MN5:s", "-", "-", "-", "-", "MN8:d", "MNI2:d", "MN7:s", "MNI1:s", "-", "-", "-", "MNCB:s", "-", "-", "-", "-", "MN2:d", "MN2:s", "MN1:d", "MN1:s", "-", "-", "-", "-", "MNCA:d", "MNIN:s"]
p = ["MPOUT:d", "MP3:s", "-", "-", "-", "-", "MP4:s", "MP4:d", "-", "-", "-", "-", "-", "MP5:s", "MP6:s", "-", "-", "-", "-", "MP8:d", "MPI2:d", "MPI1:s", "MP7:s", "-", "-", "-", "MPCB:s", "-", "-", "-", "-", "MP2:d", "MP2:s", "MP1:d", "MP1:s", "-", "-", "-", "-", "MPCA:d", "MPIN:s"]
