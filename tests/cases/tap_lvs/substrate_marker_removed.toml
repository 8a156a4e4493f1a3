about = "the Substrate marker removed from the ptap ring, so the ring is an ordinary tap and no ptap1"
cell = "inv_x1"
expect = "fail"
says = ["no ptap1 extracted", "netlists differ"]
clear_layer = "Substrate.drawing"
