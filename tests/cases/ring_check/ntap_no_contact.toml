about = "every contact on the ntap ring removed, so the ring floats"
cell = "inv_x1"
expect = "fail"
says = ["ring.vdd"]
remove_contacts = "ntap"
