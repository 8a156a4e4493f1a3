about = "nSD drawn over the whole ntap ring (design review R6), so the kit's LVS must extract no ntap1"
cell = "inv_x1"
expect = "fail"
says = ["no ntap1 extracted", "netlists differ"]
[cover]
layer = "nSD.drawing"
ring = "ntap"
