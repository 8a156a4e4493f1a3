about = "the well label removed, so the NWell is no ntap1 marker"
cell = "inv_x4"
expect = "fail"
says = ["no ntap1 extracted", "netlists differ"]
remove_label = "well"
