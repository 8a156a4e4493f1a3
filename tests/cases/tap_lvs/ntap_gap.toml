about = "a 0.2 um gap cut through the ntap middle bar, so the extracted ntap1 area falls short of the CDL"
cell = "inv_x4"
expect = "fail"
says = ["netlists differ", "ntap1"]
[gap]
ring = "ntap"
width_um = 0.2
