about = "the sub! label removed, so the Substrate marker alone must not make a ptap1"
cell = "inv_x1"
expect = "fail"
says = ["no ptap1 extracted", "netlists differ"]
remove_label = "sub!"
