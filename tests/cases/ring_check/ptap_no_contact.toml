about = "every contact on the ptap ring removed, so the ring floats"
cell = "inv_x4"
expect = "fail"
says = ["ring.vss"]
remove_contacts = "ptap"
