about = "the rail labels swapped, so each ring is tied to the other rail"
cell = "inv_x1"
expect = "fail"
says = ["ring.vss", "ring.vdd"]
swap_rail_labels = true
