about = "a 0.2 um gap cut through the ptap middle bar, so the extracted ptap1 area falls short of the CDL"
cell = "inv_x1"
expect = "fail"
says = ["netlists differ", "ptap1"]
[gap]
ring = "ptap"
width_um = 0.2
